* Pedestal bench of the sampler: one sample at zero differential input, read on topp minus topn
.include $ROOT/build/design/sampler.spice
.param common = 0.4
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param track = 4n
.param readout = 2n
.param clock_edge = 50p
.param maxstep = 10p
.param level_run = 0
.param charge = 0
.param charge_start = {track + readout * 0.6}
.param charge_width = 200p
.csparam vdd_v = {vdd}
.csparam vcm_v = {vcm_level}
.csparam stop = {track + readout}
.csparam maxstep = {maxstep}

* Sampler, bit inputs at 0 so that every bottom plate goes to vrefn after the
* edges. In the level run vrefn sits at the common mode, where the bottom plates
* were sampled, so the top plates return to vcm but for the switches' charge.
xdut inp inn vcm vrefp vrefn topp topn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low + level_run * (common - vref_low)}

* clk high while tracking, falling once after the track time
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

* both inputs at the common mode
vinp source_p 0 {common}
vinn source_n 0 {common}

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

* differential pedestal after the tone bench's readout
tran $&maxstep $&stop 0 $&maxstep
let level = 0.1 * vdd_v
meas tran hold_rise when v(xdut.hold)=$&level rise=1
let last = length(time) - 1
let ped_mv = 1000 * (v(topp)[last] - v(topn)[last])
echo "ped_mv = $&ped_mv"

* common-mode step left on the top plates
setplot const
alterparam level_run = 1
reset
tran $&maxstep $&stop 0 $&maxstep
let last = length(time) - 1
let cm_step_mv = 1000 * ((v(topp)[last] + v(topn)[last]) / 2 - vcm_v)
echo "cm_step_mv = $&cm_step_mv"
.endc
.end
