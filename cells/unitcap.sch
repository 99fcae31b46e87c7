v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from design/sampler.json by roavol.schematic. Do not edit.} -160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.435 L=1.435 MF=1 spiceprefix=X}
N 0 -30 60 -30 {lab=top}
C {iopin.sym} 60 -30 0 0 {name=p1 lab=top sim_pinnumber=1}
N 0 30 60 30 {lab=bot}
C {iopin.sym} 60 30 0 0 {name=p2 lab=bot sim_pinnumber=2}
