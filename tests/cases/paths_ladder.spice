* sampler of a few devices whose shared paths are known by hand
.subckt sampler inp inn vcm vrefp vrefn topp topn clk vdd vss
* input switches of side p on a ladder of two sections, values in several forms
X0 bottom_p_b7 gate_input inp__label0xt1 vss sky130_fd_pr__nfet_01v8 ad=0.74745 pd=4.86 as=0.74745 ps=4.86 w=4.53
+ l=0.15
X1 inp__label0xt2 gate_input bottom_p_b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw0 inp inp__label0xn1 1000m
Rw1 inp__label0xn1 inp__label0xn2 1
Rw2 inp__label0xn1 inp__label0xt1 2.0
Rw3 inp__label0xn2 inp__label0xn3 0.002k
Rw4 inp__label0xn3 inp__label0xt2 0
* input switches of side n
X2 bottom_n_b7 gate_input inn__label1xt1 vss sky130_fd_pr__nfet_01v8 w=4.53 l=0.15
X3 bottom_n_b6 gate_input inn__label1xt2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw5 inn inn__label1xt1 1
Rw6 inn__label1xt2 inn 3ohm
* top plates of side p, two units, the Vcm switch and the cross switch
X4 topp__label2xt0 bottom_p_b7 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X5 topp__label2xt1 bottom_p_b6 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X6 topp__label2xt2 gate_vcm vcm vss sky130_fd_pr__nfet_01v8 w=2.395 l=0.15
X7 topp__label2xt3 gate_vcm topn__label3xt2 vss sky130_fd_pr__nfet_01v8 w=28.73 l=0.15
Rw7 topp__label2xt0 topp__label2xn0 3
Rw8 topp__label2xt1 topp__label2xn0 6e0
Rw9 topp__label2xn0 topp__label2xt2 2
Rw10 topp__label2xn0 topp__label2xt3 2
Rw11 topp topp__label2xn0 0.5
* top plate of side n, one unit
X8 topn__label3xt0 bottom_n_b7 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X9 topn__label3xt1 gate_vcm vcm vss sky130_fd_pr__nfet_01v8 w=2.395 l=0.15
Rw12 topn__label3xt0 topn__label3xt1 1
Rw13 topn__label3xt0 topn__label3xt2 1
Rw14 topn topn__label3xt0 0.1
* a dummy unit and some wiring capacitance
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
Cw0 inp__label0xn1 vss 1.2f
Cw1 topp__label2xn0 topn__label3xt0 3.5e-16
.ends sampler
