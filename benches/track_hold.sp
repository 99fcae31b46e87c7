* Continuous track-and-hold bench of one switch into a capacitor, after the paper on track-and-hold distortion (Yu, Sen and Leung), section V-A
.param w = 10u
.param l = 0.15u
.param mim_w = 10
.param mim_l = 10
.param bias = 0.5
.param amp = 0.2
.param fin = 100.3e6
.param vhigh = {vdd}
.param fall = 10p
.param rise = 100p
.param low = 200p
.param read = 100p
.param maxstep = 0.1p
.param npoints = 32
.param cycles = 5
.param settle = 2
.param w_um = {w * 1e6}
.param l_um = {l * 1e6}

* clock plan
* The record holds cycles input periods in npoints clock periods, so the tone
* lands on bin cycles, which must be coprime to npoints. Edge k starts
* to fall at (k + 1) period, and the first settle edges are discarded.
.param period = {cycles / (npoints * fin)}
.param track = {period - fall - low - rise}
.csparam npoints = {npoints}
.csparam settle = {settle}
.csparam period = {period}
.csparam fall = {fall}
.csparam read = {read}
.csparam low = {low}
.csparam track = {track}
.csparam stop = {(settle + npoints) * period + fall + low}
.csparam maxstep = {maxstep}

* switch
* Inside the kit's subcircuit w and l name its own parameters, so the
* geometry is written with w_um and l_um. Body at 0 V, diffusion as in
* the cells.
xswitch out gate in 0 sky130_fd_pr__nfet_01v8 w={w_um} l={l_um} nf=1
+ ad={w_um * 0.29} as={w_um * 0.29} pd={2 * (w_um + 0.29)} ps={2 * (w_um + 0.29)}
+ nrd={0.29 / w_um} nrs={0.29 / w_um}

* load
xload out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

* input
vin in 0 sin({bias} {amp} {fin})

* gate, vhigh while tracking, a linear fall to 0 V, low, then a rise
* The rise only ends a hold after its value is read. Its charge and the step
* back to the input settle during a track of about 40 time constants that
* follows, so its length does not reach the next held value.
vgate gate 0 pulse({vhigh} 0 {period} {fall} {rise} {low} {period})

.control
set num_threads=1
set numdgt=17

* A held value read after the rise would be a tracked one.
if read >= low
    echo "error: read $&read s is not before the rise, low $&low s after the fall"
    quit 1
end
if track <= 0
    echo "error: no time left to track in a period of $&period s"
    quit 1
end
echo "npoints = $&npoints"

* The step limit holds over the whole run, tracking included.
save v(out)
tran $&maxstep $&stop 0 $&maxstep
set transient = $curplot

* The held values on the read instants, interpolated linearly where the
* output is flat. The meas command would round them to seven digits.
setplot new
let at = (settle + 1 + vector(npoints)) * period + fall + read
setscale at
set polydegree=1
let held = interpolate({$transient}.v(out))
let n = 0
while n < npoints
    set name = held_{$&n}
    let $name = held[n]
    print $name
    let n = n + 1
end
.endc
.end
