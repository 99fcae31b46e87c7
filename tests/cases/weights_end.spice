* cdac of a few units of unequal size, weights known by hand, with the deck's .end after .ends
.subckt cdac vss term b0 b1 b2 b3 b4 b5 b6 b7 top
X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=3.85 w=3.85
X1 top b7 sky130_fd_pr__cap_mim_m3_1 l=3.85 w=1.85
X2 top b6 sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
X3 top b6 sky130_fd_pr__cap_mim_m3_1 l=1.85 w=2.85
X4 top b5 sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X5 top b4 sky130_fd_pr__cap_mim_m3_1 l=0.85 w=1.85 m=1
X6 top b3 sky130_fd_pr__cap_mim_m3_1 l=0.85 w=1.35
X7 top b2 sky130_fd_pr__cap_mim_m3_1 l=0.85 w=0.85
X8 top b1 sky130_fd_pr__cap_mim_m3_1 l=0.85 w=0.35
X9 top b0 sky130_fd_pr__cap_mim_m3_1 l=0.35 w=0.35
X10 top term sky130_fd_pr__cap_mim_m3_1
+ l=0.35 w=0.35
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
C0 top b2 1e-15
C1 b2 top 0.5f
C2 top vss 3e-15
C3 top a_100_200# 2fF
C4 a_100_200# vss 5e-15
C5 b7 vss 4e-15
C6 top untied_substrate 1e-15
C7 b0 b1 1e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac
.end
