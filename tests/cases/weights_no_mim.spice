* cdac of dummy units only
.subckt cdac top b7 b6 b5 b4 b3 b2 b1 b0 term vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.44 w=1.44
C0 top vss 1e-15
.ends cdac
