v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from design/sampler.json by roavol.schematic. Do not edit.} -160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=17.52 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 30 80 30 {lab=in}
C {iopin.sym} 80 30 0 0 {name=p1 lab=in sim_pinnumber=1}
N 20 -30 80 -30 {lab=out}
C {iopin.sym} 80 -30 0 0 {name=p2 lab=out sim_pinnumber=2}
N -20 0 -80 0 {lab=gate}
C {ipin.sym} -80 0 0 0 {name=p3 lab=gate sim_pinnumber=3}
N 20 0 80 0 {lab=vss}
C {iopin.sym} 80 0 0 0 {name=p4 lab=vss sim_pinnumber=4}
