* Tone bench of the sampler: phase steps at fs = 20 MS/s with the input near fs, read on topp minus topn
.include $ROOT/build/design/sampler.spice
.param npoints = 16
.param tone_bin = 3
.param fs = 20e6
.param fin = {fs * (1 + tone_bin / npoints)}
.param common = 0.4
.param amp = 0.2
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param track = 4n
.param readout = 2n
.param clock_edge = 50p
.param maxstep = 10p
.param point = 0
.csparam npoints = {npoints}
.csparam tone_bin = {tone_bin}
.csparam vcm_v = {vcm_level}
.csparam swing_top_v = {common + amp}
.csparam input_peak_v = {2 * amp}
.csparam track_time = {track}
.csparam readout_time = {readout}
.csparam maxstep = {maxstep}

* sampler, bit inputs at 0 so that every bottom plate goes to vrefn after the edges
xdut inp inn vcm vrefp vrefn topp topn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}

* clk high while tracking, falling once after the track time
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

* 0.8 Vppd, each side's tone at phase 2 pi bin point / npoints when clk starts to fall
vinp source_p 0 sin({common} {amp} {fin} 0 0 {360 * tone_bin * point / npoints - 360 * fin * track})
vinn source_n 0 sin({common} {-amp} {fin} 0 0 {360 * tone_bin * point / npoints - 360 * fin * track})

* Resistance that the sampler's "c" extraction lacks, in series with each
* input: the budgets of the shared input trunk and of the top-plate path
* (design review S2), and the contact resistance of the switches.
rtrunk_p source_p trunk_p {trunk_ohm}
rtrunk_n source_n trunk_n {trunk_ohm}
rtop_p trunk_p path_p {top_ohm}
rtop_n trunk_n path_n {top_ohm}
rcontact_p path_p inp {contact_ohm}
rcontact_n path_n inn {contact_ohm}

.control
set num_threads=1
set numdgt=12
echo "npoints = $&npoints"
echo "tone_bin = $&tone_bin"
echo "vcm_v = $&vcm_v"
echo "swing_top_v = $&swing_top_v"
echo "input_peak_v = $&input_peak_v"

* The counter lives in the constants plot, which the later runs still see.
setplot const
let stop = track_time + readout_time
let n = 0
while n < npoints
    alterparam point = $&n
    reset
    tran $&maxstep $&stop 0 $&maxstep
    let last = length(time) - 1
    let differential = v(topp)[last] - v(topn)[last]
    let side_p = v(topp)[last]
    let side_n = v(topn)[last]
    echo "held_$&n = $&differential"
    echo "side_p_$&n = $&side_p"
    echo "side_n_$&n = $&side_n"
    if n eq 0
        wrdata edges.txt v(xdut.gate_vcm) v(xdut.gate_input)
    end
    let n = n + 1
end
.endc
.end
