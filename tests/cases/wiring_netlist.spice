* Sampler netlist of one inverter, as the schematic's netlister writes it
.subckt sampler clk hold vdd vss
XMhold_n hold clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMhold_p hold clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
.end
