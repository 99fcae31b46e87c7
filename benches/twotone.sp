* Two-tone bench of the sampler: phase steps at fs = 20 MS/s with two tones near fs, read on topp minus topn
.include $ROOT/build/design/sampler.spice
.param npoints = 32
.param first_bin = 4
.param second_bin = 5
.param fs = 20e6
.param first_frequency = {fs * (1 + first_bin / npoints)}
.param second_frequency = {fs * (1 + second_bin / npoints)}
.param common = 0.4
.param amplitude = 0.1
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param track = 4n
.param readout = 2n
.param clock_edge = 50p
.param maximum_step = 10p
.param point = 0
.csparam npoints = {npoints}
.csparam first_bin = {first_bin}
.csparam second_bin = {second_bin}
.csparam track_time = {track}
.csparam readout_time = {readout}
.csparam maximum_step = {maximum_step}

* sampler, bit inputs at 0 so that every bottom plate goes to vrefn after the edges
xdut inp inn vcm vrefp vrefn topp topn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}

* clk high while tracking, falling once after the track time
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

* Two tones of 0.4 Vppd each, in series on each side. Each tone is at phase
* 2 pi bin point / npoints when clk starts to fall.
vfirst_p source_p second_p sin({common} {amplitude} {first_frequency} 0 0
+ {360 * first_bin * point / npoints - 360 * first_frequency * track})
vsecond_p second_p 0 sin(0 {amplitude} {second_frequency} 0 0
+ {360 * second_bin * point / npoints - 360 * second_frequency * track})
vfirst_n source_n second_n sin({common} {-amplitude} {first_frequency} 0 0
+ {360 * first_bin * point / npoints - 360 * first_frequency * track})
vsecond_n second_n 0 sin(0 {-amplitude} {second_frequency} 0 0
+ {360 * second_bin * point / npoints - 360 * second_frequency * track})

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
echo "first_bin = $&first_bin"
echo "second_bin = $&second_bin"

* The counter lives in the constants plot, which the later runs still see.
setplot const
let stop = track_time + readout_time
let n = 0
while n < npoints
    alterparam point = $&n
    reset
    tran $&maximum_step $&stop 0 $&maximum_step
    let last = length(time) - 1
    let differential = v(topp)[last] - v(topn)[last]
    echo "held_$&n = $&differential"
    let n = n + 1
end
.endc
.end
