* sampler with no input switch on inn
.subckt sampler inp inn vcm vrefp vrefn topp topn clk vdd vss
X0 bottom_p_b7 gate_input inp__label0xt0 vss sky130_fd_pr__nfet_01v8 w=4.53 l=0.15
X2 topp__label2xt0 bottom_p_b7 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X3 topn__label3xt0 bottom_n_b7 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X4 topp__label2xt1 gate_vcm vcm vss sky130_fd_pr__nfet_01v8 w=2.395 l=0.15
X5 topn__label3xt1 gate_vcm vcm vss sky130_fd_pr__nfet_01v8 w=2.395 l=0.15
X6 topp__label2xt2 gate_vcm topn__label3xt2 vss sky130_fd_pr__nfet_01v8 w=28.73 l=0.15
Rw0 inp inp__label0xt0 1
Rw1 inn inn__label1xt0 1
Rw2 topp__label2xt0 topp__label2xt1 2
Rw3 topp__label2xt0 topp__label2xt2 2
Rw4 topn__label3xt0 topn__label3xt1 2
Rw5 topn__label3xt0 topn__label3xt2 2
.ends sampler
