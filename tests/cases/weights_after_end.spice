* cdac of one unit per bit, with a device line after the deck's .end
.subckt cdac top b7 b6 b5 b4 b3 b2 b1 b0 term vss
X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X1 top b6 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X2 top b5 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X3 top b4 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X4 top b3 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X5 top b2 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X6 top b1 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X7 top b0 sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
X8 top term sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
C0 top vss 1e-15
.ends cdac
.end
C1 top vss 1e-15
