Model library
=============

The model library predicts the distortion of an nfet_01v8 switch that samples onto a capacitor, and
of the bottom-plate pair of the sampler, before any transient run. It follows the paper on
track-and-hold distortion (Yu, Sen and Leung). The paper's copy in our references lost its equations
in text extraction, so every formula below was derived again. The closed forms were derived with
sympy in roavol.closed_form, and the time-varying kernels are integrated numerically in
roavol.model for each design point.

The distortion of a sampled switch has three parts, and the model reports each of them and their
sum.

.. list-table::
   :header-rows: 1

   * - part
     - paper
     - cause
   * - continuous
     - sections II-C and II-D
     - the signal-dependent on-conductance with the gate held on
   * - time_varying
     - section III
     - the change of the tracking error while the gate falls
   * - sampling
     - section IV
     - the cut-off instant, which follows the input when the gate has a finite slope

The parts are added as complex kernels (section V), so they may cancel. The figures are HD2, HD3,
IM2 (sum frequency) and IM3 (2 f1 - f2) in dBc.

Device parameters
-----------------

roavol.device measures one sky130_fd_pr__nfet_01v8 with ngspice at each signoff corner, with drain
and source at the same level. The gate level runs from 1.40 to 2.10 V and the channel level from 0
to 1 V. The grids are the operating points of one nested DC sweep, run through spicelib in one
ngspice process with one thread, and are stored under data/nfet_01v8 with the ngspice version and
the hashes of the model files. ``make devices`` writes the committed tables (10/0.15 at all eight
corners). The instance carries the diffusion geometry of our switch cells, so the conductance is the
one between the terminals, including the kit's diffusion resistance, and not the core's gds. The
capacitance of the drain, when drain and source move together, is the load that the switch adds to
its capacitor.

The model linearises the conductance at the bias that the switch sees, with its gate high and its
channel at the input level. The channel conductance at a level u above the bias is

   g(u) = k (Vov - n u) + c u^2 / 2

where k is the slope of the measured conductance with the gate, n is its slope with the channel
level divided by -k, Vov is the measured conductance over k, and c is the second derivative with
the channel level. This law gives the measured conductance and its slopes exactly. n - 1 is the
body-effect slope dVt/dVs, and c comes from the diffusion resistance and the mobility. The law's
threshold, vg - vb - Vov, lies well under the device's own vth, because the same two effects bend
the conductance near the top.

The table below comes from ``roavol model --corner C --w 10u --l 0.15u --cap 200f --bias 0.5 --amp
0.2 --fin 100.3e6 --fall 10p --json`` at each corner, with the gate at the corner's vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - k (mA/V2)
     - Vov (V)
     - law threshold (V)
     - device vth (V)
     - n - 1
     - device dvth/dvb
     - c (mS/V2)
     - Ron (ohm)
     - drain (fF)
   * - tt
     - 10.00
     - 0.732
     - 0.568
     - 0.806
     - 0.140
     - 0.129
     - -18.9
     - 136.5
     - 13.29
   * - ss_hot
     - 8.89
     - 0.434
     - 0.686
     - 0.756
     - 0.153
     - 0.154
     - -12.5
     - 259.1
     - 13.97
   * - ss_cold
     - 16.61
     - 0.296
     - 0.824
     - 0.875
     - 0.139
     - 0.136
     - -29.3
     - 203.2
     - 13.80
   * - ff_cold
     - 11.05
     - 1.296
     - 0.184
     - 0.826
     - 0.121
     - 0.105
     - -22.8
     - 69.8
     - 12.43
   * - sf_cold
     - 12.47
     - 0.782
     - 0.518
     - 0.811
     - 0.137
     - 0.123
     - -28.4
     - 102.5
     - 12.04
   * - sf_hot
     - 7.21
     - 0.887
     - 0.413
     - 0.702
     - 0.147
     - 0.139
     - -11.3
     - 156.3
     - 12.20
   * - fs_cold
     - 13.55
     - 0.627
     - 0.673
     - 0.890
     - 0.142
     - 0.123
     - -32.7
     - 117.7
     - 14.28
   * - fs_hot
     - 7.59
     - 0.738
     - 0.562
     - 0.781
     - 0.150
     - 0.139
     - -12.1
     - 178.6
     - 14.52

The body slope of the law agrees with the slope of the device's vth within 0.02 at every corner.
A layout's contact resistance can be folded into the law with ``--contact``, in ohm metres. Our
switch cells carry about 250 ohm um (design review, contact resistance), and the default of zero
matches a schematic.

Circuit equation
----------------

With the input x and the capacitor voltage y both measured from the bias, the channel current is
the integral of g(u) from y to x,

   C dy/dt = g0 (x - y) - (k n / 2)(x^2 - y^2) + (c / 6)(x^3 - y^3)

where g0 = k Vov and C holds the capacitor and the switch's drain capacitance. The paper takes n = 1
and c = 0, and treats either side as the source. Both terms follow from the integral without that
choice.

Continuous-time distortion
--------------------------

With the gate held on, the Volterra kernels follow by harmonic probing. With tau = C / g0 and
e = n / (2 Vov), the first two are

   H1(s) = 1 / (1 + s tau)

   H2(s1, s2) = -e tau (s1 + s2 + tau s1 s2) / ((1 + s1 tau)(1 + s2 tau)(1 + (s1 + s2) tau))

and H3 is printed by ``roavol.closed_form.continuous()``. For an input of amplitude A (each tone of
amplitude A for intermodulation) the figures are

   HD2 = (A / 2) |H2(jw, jw)| / |H1(jw)|,  HD3 = (A^2 / 4) |H3(jw, jw, jw)| / |H1(jw)|

   IM2 = A |H2(jw1, jw2)| / |H1(jw1)|,  IM3 = (3 A^2 / 4) |H3(jw1, jw1, -jw2)| / |H1(jw1)|

For w tau much less than 1 these reduce to

   HD2 = A e w tau,  HD3 = (A^2 / 4)(4 e^2 - c / (2 g0)) w tau

   IM2 = A e (w1 + w2) tau,  IM3 = (A^2 / 4)(4 e^2 - c / (2 g0))(2 w1 - w2) tau

so HD2 is half of IM2, as the paper states, and IM3 equals HD3 at small w tau. With the tt values
of the table above, these forms give a continuous HD3 3.7 dB higher with the curvature than
without it.

Sampling error
--------------

The gate falls linearly from its high level VH to zero in the fall time tf, at the slope S = VH /
tf. The channel cuts off at its input side when the gate overdrive reaches n x, so the cut-off
instant t solves t = -a x(t) with a = n / S. Reading the input at that instant gives, by Lagrange
inversion,

   H2(s1, s2) = -(a / 2)(s1 + s2),  H3(s1, s2, s3) = (a^2 / 6)(s1 + s2 + s3)^2

   HD2 = a A w / 2,  HD3 = (3 / 8)(a A w)^2,  IM2 = a A (w1 + w2) / 2,  IM3 = (a A (2 w1 - w2))^2 / 8

These rise with the fall time at 20 dB per decade (HD2) and 40 dB per decade (HD3). In the model the
instant reads the tracked output instead of the input, which adds the products of the tracking error
and the instant up to third order.

Time-varying kernels
--------------------

Time s is measured from the cut-off, and the input in that frame is the input shifted to the
cut-off. The gate overdrive alone is V(s) = Vov until the ramp starts at s_k = -Vov / S, then -S s.
To third order the input-side conductance is

   G(s) = k (V(s) + n x(0) U(s) - n x(s)) - k (n^2 / 2S) x(0)^2 delta(s - s_k)

where U is one on the ramp. The impulse is the move of the ramp's corner with the cut-off instant.
The curvature term is scaled with V(s) / Vov, so
that the channel still cuts off at zero overdrive.

The kernels follow by harmonic probing with three tones of symbolic amplitude. Each coefficient of a
product of amplitudes obeys a linear equation driven by the lower orders. It starts at s_k in the
steady state of the held gate, which is the continuous-time solution, and is integrated to s = 0 with
scipy's DOP853 at a relative tolerance of 1e-10. The output at the cut-off, taken as a function of
the cut-off instant, is time invariant (section III-B), so these are the kernels W of the tracked
output. The time_varying part is W minus the continuous part. At a slow edge the first-order error
kernel tends to -jw sqrt(pi) sigma / 2 with sigma^2 = 2 C / (k S), the paper's erf result of section
III-C.

Total and bottom-plate pair
---------------------------

The sampled output is W read at the cut-off instant. With W', W'' the derivatives of the tracked
output and the instant to second order,

   Y2(s1, s2) = W2 - (a / 2)(s1 W1(s1) + s2 W1(s2))

and Y3 collects W3, W1' times the second-order instant, W2' times the first-order instant and W1''
times its square. The sampling part is Y minus W. The figures are taken relative to |Y1|.

The bottom-plate pair has two nodes, the bottom plate with its capacitance to ground Cb and the top
plate with Ct, joined by the sampling capacitor C. The Vcm switch opens first. Its source side is
vcm, so its cut-off does not follow the signal and it has no sampling error (section VI-A). The
input switch stays on while the Vcm switch opens. Two readouts are modelled.

.. list-table::
   :header-rows: 1

   * - readout
     - circuit
     - output
   * - driven
     - our sampler, whose bit drivers take the bottom plate to a reference after the input switch opens
     - the charge held on the top plate, (C vb - (C + Ct) vt) / (C + Ct) at the Vcm cut-off
   * - hold
     - the paper's circuit, with both plates left floating (section VI-C)
     - the driven output plus Ct / (C + Ct) times the input switch's single-switch output onto Cb + C Ct / (C + Ct), delayed by the gap between the two cut-offs

With the driven readout the input switch's opening leaves no mark on the output. With the hold
readout its sampling error is scaled by Ct / (C + Ct), as the paper finds. The differential pair
drives its sides with x and -x and scales k of both switches by 1 + d/2 on one side and 1 - d/2 on
the other, for a stated mismatch d (``--mismatch``, 0.01 by default). Odd orders then add and even
orders are set by d. With tau in proportion to 1 / k, HD2 of the pair is d / 2 times that of one side
at small w tau.

Where the body-effect slope enters
----------------------------------

The paper leaves the body effect out, which is n = 1 below. The measured curvature c is also ours.

.. list-table::
   :header-rows: 1

   * - part
     - terms with n
   * - continuous
     - e = n / (2 Vov) in H2, e^2 in H3
   * - time_varying
     - the channel term (k n / 2)(x^2 - y^2), the frame term k n x(0) U(s) and the corner impulse k n^2 / (2S)
   * - sampling
     - the delay per volt a = n / S, and through it every sampling kernel

Assumptions and limits
----------------------

The model is a third-order Volterra series. At A n / Vov near 0.3 (0.2 V on 0.5 V at tt) the higher
orders move HD2 by 0.9 dB and HD3 by 1.3 dB, against a direct solution of the same device law
(``model.phase_steps``, run below). At ss_cold Vov is 0.30 V, and at 0.2 V amplitude the series is
not expected to hold.

The law is linear in the gate with the slope at the top. The real conductance is steeper near its
threshold and has a subthreshold tail. In the tt table at 0.5 V its slope is 15.7 mS/V at a gate
level of 1.45 V, against 10.0 mS/V at 1.8 V. The model is therefore
expected to be right where the continuous part rules (short edges) and where sampling rules HD2 (long
edges), and least right for HD3 on long edges. At 640 ps it reads HD3 4.2 dB above the ngspice
bench.

Charge injection and clock feedthrough are left out, as in the paper's own simulations. In the
ngspice bench at a 10 ps edge they give a pedestal of -36 mV and a gain of 1.024 (run below), which
the model does not predict. The fall-time study shows that this charge also sets the distortion
of a single switch at slow edges and low input frequencies, where the model then reads low (fall-time
study, agreement). Junction capacitances are linear, taken at the bias. The Vcm switch's small
sampling error is left out. The products of the sampling instant with the time-varying frame are kept
to third order, and every kernel assumes that tracking lasts many time constants.

Checks
------

.. list-table::
   :header-rows: 1

   * - test
     - figure
     - compared with
     - tolerance
   * - test_continuous_matches_small_wrc_limit
     - continuous HD2, HD3, IM2, IM3
     - the small w tau forms above
     - 0.05 dB
   * - test_continuous_kernels_match_sympy_closed_form
     - continuous H1, H2, H3 at w tau of 0.6 to 0.9
     - roavol.closed_form
     - 1e-9
   * - test_sampling_matches_large_fall_limit
     - HD2, HD3, IM2, IM3 at a 5.12 ns edge
     - the sampling forms above
     - 0.3 to 0.5 dB
   * - test_sampling_rises_20_and_40_db_per_decade
     - sampling part from 0.512 to 5.12 ns
     - 20 and 40 dB
     - 0.2 and 0.5 dB
   * - test_linear_kernel_on_a_slow_ramp_matches_erf_limit
     - first-order error kernel at 1.28 ns
     - the erf limit
     - 2 %
   * - test_kernels_match_direct_solution
     - HD2, HD3 at 0, 20 and 640 ps, 5 mV
     - direct solution of the circuit equation
     - 0.05 dB
   * - test_bottom_plate_matches_direct_solution
     - HD2, HD3 of the pair, driven readout
     - direct solution of the two-node equation
     - 0.05 dB
   * - test_bottom_plate_hold_weighs_second_opening_by_top_share
     - sampling HD2, hold readout
     - Ct / (C + Ct) a A w / 2
     - 0.1 dB
   * - test_differential_even_orders_follow_mismatch
     - HD2, HD3 of the pair
     - d / 2 times one side, and one side
     - 0.05 dB
   * - test_model_agrees_with_phase_steps_at_10_ps
     - HD2, HD3 from the command line
     - the ngspice phase-step bench benches/switch.sp
     - 3 dB
   * - test_device.py
     - conductance, both slopes, curvature, capacitance
     - fresh ngspice runs
     - 1 to 3 %

The fault hd_swap (tests/faults/hd_swap.patch) swaps the second- and third-order kernels in the
figures of a copy, and signoff's faults check requires the model tests to fail on it.

Command line
------------

::

   roavol model --corner tt --w 10u --l 0.15u --cap 200f --bias 0.5 --amp 0.2 --fin 100.3e6 --fall 10p --json

prints hd2_db, hd3_db, im2_db and im3_db, the same four for each part, the gain, the linearised
switch and the load. A part that is exactly zero, such as the sampling part of a zero fall time,
prints null. ``--vg`` sets the gate level (the corner's vdd by default), ``--fin2`` and ``--amp2`` set
the second tone, and ``--differential`` with ``--mismatch`` gives the pair. ``--topology
bottom-plate`` adds the Vcm switch (``--vcm-w``, ``--vcm-l``, ``--vcm``), the extra plate
capacitances ``--cp-bottom`` and ``--cp-top``, ``--readout`` and ``--skew``. A table for a size that
is not under data/ is made by ``roavol device --corner C --w W --l L``.

Speed and agreement
-------------------

``python tools/model_benchmark.py`` ran the ngspice phase-step bench (N = 16, 0.1 ps steps) and the
model at tt, 10/0.15, 200 fF, 0.5 V, 0.2 V and 100.3 MHz, pinned to one core. The law columns are
the direct solution of the model's own device law. The gain and pedestal are those of the ngspice
record. One model evaluation, all parts and the table read included, took 12 to 36 ms against 3.1
to 4.3 s for the bench, a ratio of 107 to 253.

.. list-table::
   :header-rows: 1

   * - fall
     - HD2 ngspice
     - HD2 law
     - HD2 model
     - HD3 ngspice
     - HD3 law
     - HD3 model
     - gain
     - pedestal (mV)
     - ratio
   * - 10 ps
     - -49.3
     - -49.4
     - -50.3
     - -62.1
     - -62.1
     - -63.4
     - 1.024
     - -36.1
     - 253
   * - 40 ps
     - -47.3
     - -47.8
     - -48.5
     - -62.3
     - -62.2
     - -63.5
     - 1.018
     - -34.9
     - 222
   * - 160 ps
     - -41.6
     - -42.3
     - -42.7
     - -64.4
     - -63.1
     - -64.7
     - 1.003
     - -31.3
     - 205
   * - 640 ps
     - -31.9
     - -31.7
     - -31.9
     - -63.3
     - -58.0
     - -59.1
     - 0.988
     - -25.7
     - 107

The whole fall-time sweep and its agreement count are the fall-time study's.
