* Set-up bench of the sampler: the top plates settle on the first conversion code after clk falls
.param swing_top = 0.6
.param swing_bottom = 0.2
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param track = 1n
.param clock_edge = 50p
.param stop = 5n
.param quiet = 1n
.param maxstep = 5p
.param band = 0.5m
.param polarity = 1
.csparam clock_middle = {track + clock_edge / 2}
.csparam band_v = {band}
.csparam stop = {stop}
.csparam quiet = {quiet}
.csparam maxstep = {maxstep}

* sampler with the first code, dp = 1000 0000 and dn = 0111 1111
xdut inp inn vcm vrefp vrefn topp topn clk vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}

* each input at one end of the swing, swapped in the second run
vinp inp 0 {polarity > 0 ? swing_top : swing_bottom}
vinn inn 0 {polarity > 0 ? swing_bottom : swing_top}
vclk clk 0 pwl(0 {vdd} {track} {vdd} {track + clock_edge} 0)

.control
set num_threads=1
set numdgt=12

* The differential top-plate voltage's last entry into the band about its
* final value, which is trusted only after a quiet time inside the band. The
* band of 0.5 mV is a sixth of one step of the 0.8 V differential range.
let latest = 0
let unsettled = 0
setplot const
foreach polarity 1 -1
    alterparam polarity = $polarity
    reset
    tran $&maxstep $&stop 0 $&maxstep
    let differential = v(topp) - v(topn)
    let final = differential[length(differential) - 1]
    let error = abs(differential - final)
    let value = -1
    meas tran settled when error=$&band_v fall=last
    let value = settled
    if value < 0
        let unsettled = unsettled + 1
    else
        if value > stop - quiet
            let unsettled = unsettled + 1
        end
        if value > latest
            let latest = value
        end
    end
end
if unsettled > 0
    echo "setup: the top plates did not settle in $&unsettled of the two runs"
else
    let setup = (latest - clock_middle) * 1e12
    echo "setup_ps = $&setup"
end
.endc
.end
