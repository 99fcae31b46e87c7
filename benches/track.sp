* Track bench of the sampler: AC from the differential input to the differential voltage across the capacitors
.include $ROOT/build/design/sampler.spice
.param common = 0.4
.param vcm_level = 0.4
.param vref_high = 0.6
.param vref_low = 0.2
.param offset = 0

* sampler held in track mode
xdut inp inn vcm vrefp vrefn topp topn vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vrefp vrefp 0 {vref_high}
vrefn vrefn 0 {vref_low}

* differential input of 1 V about the common mode, with a DC offset on
* each side of half the differential level
vinp source_p 0 dc {common + offset} ac 0.5
vinn source_n 0 dc {common - offset} ac 0.5 180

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

* The voltage across one side's capacitors is each bit's, weighted by its units.
* The bandwidth is read at the common mode and at both ends of the swing.
foreach level 0 0.2 -0.2
    alterparam offset = $level
    reset
    ac dec 100 1meg 100g
    let across_p = (128 * v(xdut.bottom_p_b7) + 64 * v(xdut.bottom_p_b6) + 32 * v(xdut.bottom_p_b5) + 16 * v(xdut.bottom_p_b4) + 8 * v(xdut.bottom_p_b3) + 4 * v(xdut.bottom_p_b2) + 2 * v(xdut.bottom_p_b1) + 1 * v(xdut.bottom_p_b0) + 1 * v(xdut.bottom_p_term)) / 256 - v(topp)
    let across_n = (128 * v(xdut.bottom_n_b7) + 64 * v(xdut.bottom_n_b6) + 32 * v(xdut.bottom_n_b5) + 16 * v(xdut.bottom_n_b4) + 8 * v(xdut.bottom_n_b3) + 4 * v(xdut.bottom_n_b2) + 2 * v(xdut.bottom_n_b1) + 1 * v(xdut.bottom_n_b0) + 1 * v(xdut.bottom_n_term)) / 256 - v(topn)
    let gain_db = db(across_p - across_n) - db(across_p[0] - across_n[0])
    meas ac corner_hz when gain_db = -3 fall = 1
    let corner_mhz = corner_hz / 1e6
    if $level eq 0
        echo "bw_centre_mhz = $&corner_mhz"
    end
    if $level eq 0.2
        echo "bw_plus_mhz = $&corner_mhz"
    end
    if $level eq -0.2
        echo "bw_minus_mhz = $&corner_mhz"
    end
end
.endc
.end
