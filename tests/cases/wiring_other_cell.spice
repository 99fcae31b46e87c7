* Flat sampler of two inverters and their wiring, as signoff writes an extraction
.subckt cdac inp inn topp topn clk vdd vss
X0 hold clk vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 hold clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X2 hold_bar hold vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 hold_bar hold vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
C0 hold vss 2.5f
C1 hold hold_bar 1e-15
C2 hold_bar vss 4.0e-15
C3 hold_bar vdd 0.5f
C4 clk vss 3f
.ends
.end
