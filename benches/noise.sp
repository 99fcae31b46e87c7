* Noise bench of the sampler: track-mode noise of the differential capacitor voltage, from sources sized by .noise
.include $ROOT/build/design/sampler.spice
.param common = 0.4
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param noise_step = 20p
.param noise_rms = 0
.param settle = 4n
.param record = 200n
.param track = 4n
.param readout = 2n
.param clock_edge = 50p
.param maxstep = 10p
.param fall_at = 1
.param gain_offset = 0.05
.param sign = 0
.csparam noise_step = {noise_step}
.csparam settle_time = {settle}
.csparam record_stop = {settle + record}
.csparam track_time = {track}
.csparam gain_stop = {track + readout}
.csparam gain_step_v = {4 * gain_offset}
.csparam maxstep = {maxstep}

* sampler, tracking until clk falls at fall_at, bit inputs at 0
xdut inp inn vcm vrefp vrefn topp topn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}
vclk clk 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at + clock_edge} 0)

* inputs at the common mode, or apart by 4 gain_offset for the gain runs
vinp source_p 0 dc {common + sign * gain_offset} ac 1
vinn source_n 0 dc {common - sign * gain_offset}

* One noise source in series with each input. ngspice 45 does not repeat
* trnoise under a fixed seed, so these are gaussian trrandom sources, a new
* value every noise_step, which repeat.
vnoise_p source_p noisy_p dc 0 trrandom(2 {noise_step} 0 {noise_rms} 0)
vnoise_n source_n noisy_n dc 0 trrandom(2 {noise_step} 0 {noise_rms} 0)

* Resistance that the "c" extraction lacks, as in the tone bench
rtrunk_p noisy_p trunk_p {trunk_ohm}
rtrunk_n noisy_n trunk_n {trunk_ohm}
rtop_p trunk_p path_p {top_ohm}
rtop_n trunk_n path_n {top_ohm}
rcontact_p path_p inp {contact_ohm}
rcontact_n path_n inn {contact_ohm}

* Differential voltage across the capacitors, each side's bottom plates
* weighted by their units. A behavioural source is noiseless.
bacross across 0 v = (128 * v(xdut.bottom_p_b7) + 64 * v(xdut.bottom_p_b6) + 32 * v(xdut.bottom_p_b5)
+ + 16 * v(xdut.bottom_p_b4) + 8 * v(xdut.bottom_p_b3) + 4 * v(xdut.bottom_p_b2) + 2 * v(xdut.bottom_p_b1)
+ + v(xdut.bottom_p_b0) + v(xdut.bottom_p_term)) / 256 - v(topp)
+ - (128 * v(xdut.bottom_n_b7) + 64 * v(xdut.bottom_n_b6) + 32 * v(xdut.bottom_n_b5)
+ + 16 * v(xdut.bottom_n_b4) + 8 * v(xdut.bottom_n_b3) + 4 * v(xdut.bottom_n_b2) + 2 * v(xdut.bottom_n_b1)
+ + v(xdut.bottom_n_b0) + v(xdut.bottom_n_term)) / 256 + v(topn)

.control
set num_threads=1
set numdgt=12
echo "noise_step = $&noise_step"
echo "settle_time = $&settle_time"
echo "record_stop = $&record_stop"
echo "gain_step_v = $&gain_step_v"

* Loop density in track mode, referred to inp. Point 20 lies at 10 MHz.
noise v(across) vinp dec 20 1meg 100g
setplot noise1
let density_hz = frequency[20]
let density_v = inoise_spectrum[20]
echo "density_hz = $&density_hz"
echo "density_v = $&density_v"

* Each source carries half the density, and a value held for noise_step
* has the one-sided density 2 rms^2 noise_step below 1 / noise_step.
let source_rms_v = density_v / (2 * sqrt(noise_step))
echo "source_rms_v = $&source_rms_v"
alterparam noise_rms = $&source_rms_v
setplot noise2
let track_v = onoise_total
echo "track_v = $&track_v"

* record in track mode, on the sources' grid
reset
tran $&noise_step $&record_stop 0 $&noise_step
linearize v(across)
wrdata record.txt v(across)

* Charge-sharing gain from two sampled levels without noise. The sources'
* grid is moved out of the run, because a grid point on the clock edge
* stalls the time step.
setplot const
alterparam noise_rms = 0
alterparam noise_step = 1
alterparam fall_at = $&track_time
alterparam sign = 1
reset
tran $&maxstep $&gain_stop 0 $&maxstep
let last = length(time) - 1
let plus_v = v(topp)[last] - v(topn)[last]
echo "plus_v = $&plus_v"
alterparam sign = -1
reset
tran $&maxstep $&gain_stop 0 $&maxstep
let last = length(time) - 1
let minus_v = v(topp)[last] - v(topn)[last]
echo "minus_v = $&minus_v"
.endc
.end
