* Clock bench of the sampler: the two switch-gate edges with the input at its common mode
.param common = 0.4
.param amp = 0.2
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param track = 1n
.param stop = 2n
.param clock_edge = 50p
.param maxstep = 1p
.csparam vcm_v = {vcm_level}
.csparam swing_top_v = {common + amp}
.csparam vdd_v = {vdd}
.csparam stop = {stop}
.csparam maxstep = {maxstep}

xdut inp inn vcm vrefp vrefn topp topn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}
vinp inp 0 {common}
vinn inn 0 {common}
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

.control
set num_threads=1
set numdgt=12
echo "vcm_v = $&vcm_v"
echo "swing_top_v = $&swing_top_v"
echo "vdd_v = $&vdd_v"
tran $&maxstep $&stop 0 $&maxstep
wrdata edges.txt v(xdut.gate_vcm) v(xdut.gate_input)
.endc
.end
