* Phase-step bench of one switch into a capacitor, after the paper on track-and-hold distortion (Yu, Sen and Leung), section V-A
.param w = 10u
.param l = 0.15u
.param cap = 200f
.param bias = 0.5
.param amp = 0.2
.param fin = 100.3e6
.param vhigh = {vdd}
.param fall = 10p
.param track = 0.5n
.param hold = 100p
.param maxstep = 0.1p
.param npoints = 16
.param point = 0
.param w_um = {w * 1e6}
.param l_um = {l * 1e6}
.csparam npoints = {npoints}
.csparam stop = {track + fall + hold}
.csparam maxstep = {maxstep}

* switch, body at 0 V, with the diffusion geometry of the cells
* Inside the kit's subcircuit w and l name its own parameters, so the
* geometry is written with w_um and l_um.
xswitch out gate in 0 sky130_fd_pr__nfet_01v8 w={w_um} l={l_um} nf=1
+ ad={w_um * 0.29} as={w_um * 0.29} pd={2 * (w_um + 0.29)} ps={2 * (w_um + 0.29)}
+ nrd={0.29 / w_um} nrs={0.29 / w_um}

* load
cload out 0 {cap}

* input, at phase 2 pi point / npoints when the gate starts to fall
vin in 0 sin({bias} {amp} {fin} 0 0 {360 * point / npoints - 360 * fin * track})

* gate, vhigh while tracking, then a linear fall to 0 V
vgate gate 0 pwl(0 {vhigh} {track} {vhigh} {track + fall} 0)

.control
set num_threads=1
set numdgt=17
echo "npoints = $&npoints"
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
