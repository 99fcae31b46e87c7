* Pedestal bench of the sampler: one sample at each of three differential input levels, read on topp minus topn
.include $ROOT/build/design/sampler.spice
.param common = 0.4
.param vcm_level = 0.4
.param full_scale = 0.4
.param units = 256
.param track = 4n
.param readout = 3n
.param clock_edge = 50p
.param maxstep = 10p
.param side = 0
.param charge = 0
.param charge_start = {track + readout * 0.6}
.param charge_width = 200p
.param level = {side * full_scale}
.param vref_low = {common - abs(level) / 2}
.param vref_high = {vref_low + abs(level) * units / (units - 1)}
.csparam vdd_v = {vdd}
.csparam vcm_v = {vcm_level}
.csparam stop = {track + readout}
.csparam maxstep = {maxstep}

* Sampler with every bit of the high input's side at 1 and the other side's at
* 0. The references put each side's DAC level on its sampled input, the
* terminating unit staying at vrefn, so the top plates return to vcm but for
* the switches' charge, whatever the level and the charge-sharing gain.
xdut inp inn vcm vrefp vrefn topp topn clk
+ bits_p bits_p bits_p bits_p bits_p bits_p bits_p bits_p
+ bits_n bits_n bits_n bits_n bits_n bits_n bits_n bits_n vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}
vbits_p bits_p 0 {side > 0 ? vdd : 0}
vbits_n bits_n 0 {side < 0 ? vdd : 0}

* clk high while tracking, falling once after the track time
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

* inputs about the common mode
vinp source_p 0 {common + level / 2}
vinn source_n 0 {common - level / 2}

* series resistance of each input, as in the tone bench
rtrunk_p source_p trunk_p {trunk_ohm}
rtrunk_n source_n trunk_n {trunk_ohm}
rtop_p trunk_p path_p {top_ohm}
rtop_n trunk_n path_n {top_ohm}
rcontact_p path_p inp {contact_ohm}
rcontact_n path_n inn {contact_ohm}

* Triangular current of area charge into topp, for the check of the reading
* against a known charge. It carries nothing at the default charge of 0.
icharge 0 topp pwl(0 0 {charge_start} 0 {charge_start + charge_width / 2} {2 * charge / charge_width}
+ {charge_start + charge_width} 0)

.control
set num_threads=1
set numdgt=12
setplot const

* input at minus full scale
alterparam side = -1
reset
tran $&maxstep $&stop 0 $&maxstep
let last = length(time) - 1
let reading = 1000 * (v(topp)[last] - v(topn)[last])
echo "ped_fs_minus_mv = $&reading"

* zero input, with the common-mode step left on the top plates
setplot const
alterparam side = 0
reset
tran $&maxstep $&stop 0 $&maxstep
let level = 0.1 * vdd_v
meas tran hold_rise when v(xdut.hold)=$&level rise=1
let last = length(time) - 1
let reading = 1000 * (v(topp)[last] - v(topn)[last])
echo "ped_zero_mv = $&reading"
let cm_step_mv = 1000 * ((v(topp)[last] + v(topn)[last]) / 2 - vcm_v)
echo "cm_step_mv = $&cm_step_mv"

* input at plus full scale
setplot const
alterparam side = 1
reset
tran $&maxstep $&stop 0 $&maxstep
let last = length(time) - 1
let reading = 1000 * (v(topp)[last] - v(topn)[last])
echo "ped_fs_plus_mv = $&reading"
.endc
.end
