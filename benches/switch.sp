* Phase-step bench of one switch into a capacitor, after the paper on track-and-hold distortion (Yu, Sen and Leung), section V-A
.param w = 10u
.param l = 0.15u
.param mim_w = 10
.param mim_l = 10
.param cap = 200f
.param k = 10m
.param overdrive = 0.73
.param bias = 0.5
.param amp = 0.2
.param fin = 100.3e6
.param tone_bin = 1
.param amp2 = 0
.param fin2 = 100.4e6
.param tone_bin2 = 9
.param vhigh = {vdd}
.param fall = 10p
.param track = 0.5n
.param hold = 100p
.param maxstep = 0.1p
.param npoints = 32
.param point = 0
.param w_um = {w * 1e6}
.param l_um = {l * 1e6}
.csparam npoints = {npoints}
.csparam stop = {track + fall + hold}
.csparam maxstep = {maxstep}

* switch
* The linear switch of the floor follows the gate edge but not the signal.
* It conducts k (overdrive - (vhigh - gate)) down to its cut-off, the
* transistor's law at the bias.
.subckt switch_transistor out gate in
* Inside the kit's subcircuit w and l name its own parameters, so the
* geometry is written with w_um and l_um. Body at 0 V, diffusion as in
* the cells.
xdevice out gate in 0 sky130_fd_pr__nfet_01v8 w={w_um} l={l_um} nf=1
+ ad={w_um * 0.29} as={w_um * 0.29} pd={2 * (w_um + 0.29)} ps={2 * (w_um + 0.29)}
+ nrd={0.29 / w_um} nrs={0.29 / w_um}
.ends
.subckt switch_linear out gate in
bdevice in out i = {k} * max({overdrive} - ({vhigh} - v(gate)), 0) * (v(in) - v(out))
.ends
xswitch out gate in switch_transistor

* load
.subckt load_mim out
xdevice out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
.ends
.subckt load_ideal out
cdevice out 0 {cap}
.ends
xload out load_mim

* a second MIM of the same size on its own, for its capacitance
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
vprobe probe 0 dc 0 ac 1

* input, each tone at phase 2 pi bin point / npoints when the gate starts to fall
vin in second sin({bias} {amp} {fin} 0 0 {360 * tone_bin * point / npoints - 360 * fin * track})
vin2 second 0 sin(0 {amp2} {fin2} 0 0 {360 * tone_bin2 * point / npoints - 360 * fin2 * track})

* gate, vhigh while tracking, then a linear fall to 0 V
vgate gate 0 pwl(0 {vhigh} {track} {vhigh} {track + fall} 0)

.control
set num_threads=1
set numdgt=17
echo "npoints = $&npoints"

* The counter lives in the constants plot, which the later runs still see.
ac lin 1 1meg 1meg
let mim_f = mag(i(vprobe)) / (2 * pi * 1meg)
print mim_f
setplot const
let n = 0
while n < npoints
    alterparam point = $&n
    reset

    * The operating point starts the load at the input's first value, as the
    * switch is on. The step limit holds over the whole run, tracking included.
    tran $&maxstep $&stop 0 $&maxstep
    let held = v(out)[length(v(out)) - 1]
    set name = held_{$&n}
    let $name = held
    print $name
    let n = n + 1
end
.endc
.end
