Sizing of the sampler
=====================

``roavol size`` chooses the input switches, the Vcm and cross switches, the unit capacitor, the clock
fall time and the skew between the two edges. It predicts every binding row of the specification at
the eight locked corners, and the noise also at capacitance low and 125 C, keeps the worst corner of
each row, and searches for the cheapest point that meets every row with a stated margin. ``roavol
size --write design/sampler.json`` writes the chosen sizes and then sizes the clock generator for
them with ngspice (``python -m roavol.clock``), so that ``make`` builds the sized design with no
other change. The sized design was then run through the tone, twotone, track, noise, pedestal and
clock benches at the eight corners, and this document puts the predicted and simulated figures side
by side.

Sized design
------------

The search was run as ``cp tests/cases/design_plan.json design/sampler.json`` followed by ``roavol
size --trials 300 --jobs 6 --write design/sampler.json``. The plan's design is the starting point of
doc/sampler.rst, and the sized one is now in design/sampler.json.

.. list-table::
   :header-rows: 1

   * - part
     - plan
     - sized
   * - input switches, one side in all (W/L, um)
     - 60/0.15
     - 23.55/0.15
   * - Vcm switch, each (W/L, um)
     - 20/0.15
     - 3.46/0.15
   * - cross switch (W/L, um)
     - 20/0.15
     - 34.89/0.15
   * - unit capacitor side (um)
     - 1.8
     - 1.43
   * - capacitance a side at tt (pF)
     - 1.95
     - 1.28
   * - fall time at tt (ps)
     - 100
     - 150
   * - skew at tt (ps)
     - 200
     - 109
   * - early and late driver, n device (W/L, um)
     - 2.965/0.15 and 5.72/0.15
     - 1.325/0.15 and 1.505/0.15
   * - delay inverters, n device (W/L, um)
     - 0.42/0.325
     - 0.42/0.255
   * - estimated area (um2)
     - 9125
     - 7280
   * - gate charge of the sampling switches (fC)
     - 406
     - 204

The bit drivers, the logic, the path budgets of 5 ohm each and the finger width stay as the plan has
them. The cross switch does most of the differential work. Each ohm of its resistance counts once in
the differential loop, whereas a Vcm switch counts in series with the other, so per unit of gate
charge the cross switch gives four times the conductance. The Vcm switches only hold the top plates'
common mode, and the common-mode row keeps them from shrinking further.

Estimates
---------

Every figure below is predicted for one design point at one corner. The device figures come from
the nfet_01v8 tables of the model library (10/0.15 um), scaled in proportion to width, at the
corner's supply on the gate. The input switches are taken as one device of the groups' widths in
all, each group at least 0.42 um.

Distortion
   SFDR and IM3 come from the model library's differential bottom-plate pair with the driven
   readout and a k mismatch of 1 % between the sides. The input switch is biased at the 0.4 V
   common mode, and each side's top-plate switch is the Vcm switch plus twice the cross switch,
   since the cross switch's middle is a virtual ground for the differential signal. The Vcm gate
   falls from the supply to zero in the corner's fall time over 0.8. The tones are those of the
   benches, 23.75 MHz at 0.2 V a side for SFDR and 22.5 and 23.125 MHz at 0.1 V each for IM3. The
   series resistance of contacts and wiring is left out, since it carries the switch's current and
   adds no distortion to first order.
Bandwidth
   The differential loop is reduced to its half circuit and its -3 dB frequency is taken from the
   open-circuit time constants. The input resistance is the mean of the two sides' at the common
   mode and with 0.2 V of offset each way, the least of the two readings is kept (design review
   B1). Each side's input resistance is the switches' on-resistance, 250 ohm um over the width on
   each terminal for contacts and the trunk budget. The top plate sees half of the branch formed by
   the cross switch beside the two Vcm switches in series, each Vcm switch with its contacts and the
   top-plate path budget (design review A4). The bottom plate carries the input switches' drain
   capacitance and the off bit drivers' drain capacitance less the channel's half of their gate
   capacitance, and the top plate the drain capacitance of the Vcm and cross switches.
Noise
   The sampled noise is sqrt(2 k T / C) times the charge-sharing gain C / (C + Cp), with C a side
   from the unit capacitance at the corner. Cp is the drain capacitance of the Vcm and cross
   switches less the channel's half of their gate capacitance, since both are off in hold.
Pedestal
   The nominal differential pedestal is taken as zero, because the two sides are symmetric. Half of
   each Vcm switch's channel charge is taken to stay on its top plate, so a threshold mismatch dVt
   moves the charge by Cox W L dVt / 2. The threshold sigma of one device is the kit's slope of
   3.356 mV um over sqrt(W L), times the kit's geometry factor (0.064 / L + 0.992) (0.245 / W +
   0.965) (0.056 / (W L) + 0.999), read from the kit's combined nfet_01v8 model. The two Vcm
   switches mismatch independently, and the row takes plus and minus 3 sigma over C + Cp. The
   common-mode step is half of the channel charge of the Vcm and the cross switch over C + Cp.
Edge gap and skew
   The fall of each gate at a corner is the tt fall times the ratio that the clock bench measured
   between that corner and tt, and so is the skew. Each switch turns off where its gate crosses its
   channel level plus the threshold there, 0.6 V for the input switch and 0.4 V for the Vcm switch.
   With linear ramps through half the supply, the edge gap is the skew less the input gate's time
   from half the supply to its turn-off level plus the Vcm gate's. The skew is chosen, not searched.
   It is twice the bound of design review R5, the largest difference of the turn-off levels over
   the slowest gate slope, divided by the least ratio of a corner's skew to the skew at tt. The
   least ratio, 0.683 at ff_cold, is the spread of the clock generator between corners.
Common mode
   The top plates' common mode settles through the input switch at the top of the swing, a Vcm
   switch and the top-plate path, with time constant (R + Rvcm + Rtop) C. Twelve of them must fit
   in the 25 ns track phase at 20 MS/s.
Area
   Each array is 18 by 18 tiles, the 16 by 16 units and their ring of dummies. A tile is the drawn
   unit cell's width and height, with its plates grown by the change of the unit's side, plus the
   0.84 um capm spacing of the kit. Each switch takes the area per um of width of its drawn cell.
   The clock generator, the logic and the wiring are left out, so the figure is the arrays and the
   switches alone. The drawn arrays of the next part will give the true figure.

Corner parameters
-----------------

``python -m roavol.corners --write`` (``make sizing-corners``) measures data/sizing/corners.json on
the design file. The committed file was measured on the plan's design. At each corner, and at
capacitance low and 125 C, it holds the capacitance of one cap_mim_m3_1 unit of 1, 2 and 4 um,
measured by ngspice as the imaginary part of the current at 1 MHz, and the sizer interpolates a
quadratic through the three. At each locked corner it holds the clock bench's fall of both gates,
the skew and the edge gap. It also holds the kit's threshold mismatch and oxide thickness, 4.148 nm,
and the drawn sizes of the four cells, read from build/gds with KLayout.

.. list-table:: Corner parameters at the plan's design
   :header-rows: 1

   * - corner
     - unit of 1.43 um (fF)
     - fall of gate_vcm (ps)
     - skew (ps)
     - skew against tt
   * - tt
     - 4.993
     - 100.2
     - 200.5
     - 1.000
   * - ss_hot
     - 6.257
     - 138.3
     - 293.7
     - 1.464
   * - ss_cold
     - 6.257
     - 107.2
     - 287.6
     - 1.434
   * - ff_cold
     - 3.925
     - 80.1
     - 136.9
     - 0.683
   * - sf_cold
     - 4.993
     - 89.8
     - 196.4
     - 0.979
   * - sf_hot
     - 4.993
     - 114.6
     - 215.3
     - 1.074
   * - fs_cold
     - 4.993
     - 91.0
     - 185.4
     - 0.924
   * - fs_hot
     - 4.993
     - 120.4
     - 215.2
     - 1.073
   * - cap_low_hot
     - 3.925
     - 
     - 
     - 

Rows and margins
----------------

The margins of SFDR and IM3 come from ``roavol size --design tests/cases/design_plan.json
--evaluate``, the model on the plan's design, against the tone and twotone figures of
doc/sampler.rst. At ff_cold the model read 7.9 dB over SFDR and 15.3 dB under IM3, where both
figures lie more than 30 dB inside their rows.

The sizer reads the binding rows from the locked specification and adds two of its own. Each row
takes its worst corner, the least value for a minimum and the greatest for a maximum. A row in dB
must hold by its margin in dB, and any other row by its margin as a share of the bound.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - margin
     - the sizer holds
     - reason of the margin
   * - sfdr
     - at least 50 dB
     - 6 dB
     - 56 dB
     - the model read 2.5 to 4.2 dB over the tone bench on the plan's design at seven corners
   * - im3
     - at most -50 dBc
     - 8 dB
     - -58 dBc
     - the model read 4.3 to 7.3 dB under the twotone bench on the plan's design at seven corners
   * - bandwidth
     - at least 500 MHz
     - 15 %
     - 575 MHz
     - the agreement that the estimate must reach
   * - noise
     - at most 120 uVrms
     - 15 %
     - 102 uVrms
     - the same
   * - pedestal
     - -2 to 2 mV
     - 15 %
     - -1.7 to 1.7 mV
     - the same
   * - edge gap
     - at least 0 ps
     - none
     - 0 ps
     - the skew carries its own factor of two
   * - common mode
     - twelve time constants in 25 ns
     - none
     - 1
     - 

Search
------

The search is optuna's TPE sampler with seed 1 and 300 trials over the bounds below. Each row is a
constraint of the sampler, the distance past its bound in tens of dB or in shares of the bound. A
trial first gets the cheap estimates at every corner, about 7 ms, and the model runs only when they
hold, first at the two corners that failed last and then at the other six, stopping after a stage
that fails. The objective is the area plus the gate current that the clock generator must supply,
the switches' gate charge over the fall time, each relative to the plan's point. Every width and the
unit raise it and a slower fall lowers it, so the best point lies where a row binds. After the
trials, each variable in turn is halved toward its cheaper bound, eight times, keeping every row,
in two passes. The search prints each better trial, a line every 50 trials and each step of the
polish, and then the predicted table, the rows with their worst corners, the quarter-width
prediction and the path budgets.

.. list-table:: Bounds of the search
   :header-rows: 1

   * - variable
     - from
     - to
     - step
   * - unit side (um)
     - 1.0
     - 2.5
     - 0.005
   * - input switches, one side (um)
     - 4
     - 160
     - 0.05
   * - Vcm switch (um)
     - 0.42
     - 40
     - 0.01
   * - cross switch (um)
     - 0.42
     - 40
     - 0.01
   * - fall time at tt (ps)
     - 50
     - 150
     - 1

The fall time stays under the 160 ps at which the fall-time study finds the channel charge, which the
model leaves out, beginning to rule. The channel length is fixed at 0.15 um, the one length with
device tables at every corner. A longer channel only raises the on-resistance and the gate charge.

The noise row binds at capacitance low and 125 C (101.7 against 102 uVrms) and the bandwidth row at
ss_hot (575.0 against 575 MHz). The best trial had an objective of 1.1749 and the polish brought it
to 1.1327.

Predicted and simulated figures
-------------------------------

The predicted figures are those that the search printed for the sized design. The simulated ones
come from ``signoff sim signoff/sampler.toml BENCH`` on the sized design for each bench, and
``... pedestal --corner tt --samples 40`` for the mismatch. The noise bench gives two readings, the
record's rms and the .noise integral.

.. list-table:: SFDR and IM3
   :header-rows: 1

   * - corner
     - sfdr_db predicted
     - sfdr_db simulated
     - difference (dB)
     - im3_dbc predicted
     - im3_dbc simulated
     - difference (dB)
   * - tt
     - 73.83
     - 70.24
     - 3.6
     - -86.57
     - -78.49
     - 8.1
   * - ss_hot
     - 60.52
     - 56.65
     - 3.9
     - -73.23
     - -68.03
     - 5.2
   * - ss_cold
     - 58.84
     - 53.13
     - 5.7
     - -71.58
     - -64.34
     - 7.2
   * - ff_cold
     - 88.62
     - 79.66
     - 9.0
     - -101.37
     - -83.69
     - 17.7
   * - sf_cold
     - 76.99
     - 72.37
     - 4.6
     - -89.73
     - -79.66
     - 10.1
   * - sf_hot
     - 75.16
     - 72.27
     - 2.9
     - -87.89
     - -80.69
     - 7.2
   * - fs_cold
     - 73.02
     - 67.51
     - 5.5
     - -85.76
     - -75.52
     - 10.2
   * - fs_hot
     - 71.65
     - 68.29
     - 3.4
     - -84.39
     - -77.33
     - 7.1

The model reads high by more than 3 dB at seven corners for SFDR and at all eight for IM3, so the
prediction misses ngspice by more than the issue's 3 dB there. The model expands the switch to third
order about the common mode, whereas the input switches' resistance changes by a factor of 2.3 over
the swing at ss_hot (65 to 151 ohm from 0.2 to 0.6 V, from the estimate's own device figures).
Orders above the third then add to the third harmonic and to IM3. The nonlinear junction capacitance
of the bottom plates is also left out of the model. At ss_cold, the corner that binds, the miss grew from 4.2 dB on the
plan's design to 5.7 dB on the sized one, whose input switches are narrower beside the capacitance.
The margin of 6 dB still covered it, and the sized design meets both rows in ngspice, SFDR by 3.1 dB
and IM3 by 14.3 dB at ss_cold. At ff_cold the simulated figures lie 30 dB inside their rows, where the bench's 10 ps
step moved SFDR by 0.74 dB (doc/sampler.rst, checks of the benches).

.. list-table:: Bandwidth, noise and edge gap
   :header-rows: 1

   * - corner
     - bw_mhz predicted
     - bw_mhz simulated
     - vn_uvrms predicted
     - vn_uvrms record
     - vn_uvrms integral
     - edge_gap_ps predicted
     - edge_gap_ps simulated
   * - tt
     - 1159
     - 1061.8
     - 78.79
     - 70.18
     - 73.51
     - 85.5
     - 82.1
   * - ss_hot
     - 575
     - 522.7
     - 81.26
     - 72.04
     - 76.03
     - 122.6
     - 109.2
   * - ss_cold
     - 660
     - 586.8
     - 62.22
     - 55.19
     - 57.99
     - 128.9
     - 118.6
   * - ff_cold
     - 2183
     - 1815.8
     - 78.13
     - 68.86
     - 71.74
     - 57.9
     - 61.3
   * - sf_cold
     - 1401
     - 1242.6
     - 69.71
     - 62.02
     - 64.68
     - 86.1
     - 86.5
   * - sf_hot
     - 1061
     - 983.8
     - 91.04
     - 81.26
     - 85.07
     - 89.5
     - 85.3
   * - fs_cold
     - 1268
     - 1114.4
     - 69.23
     - 61.44
     - 64.37
     - 79.9
     - 76.0
   * - fs_hot
     - 955
     - 884.4
     - 90.39
     - 80.33
     - 84.49
     - 88.2
     - 80.9

The bandwidth estimate reads 7.8 to 13.8 % high at seven corners and 20.2 % high at ff_cold, which
misses the 15 %. The track bench charges the top-plate budget in series with each input, 10 ohm more
in the loop than the placement of design review A4, and at ff_cold, where the switches are
strongest, that and the fixed contact and path resistance weigh most. The sized design meets the
row in ngspice with 522.7 MHz at ss_hot. The noise estimate reads 12.0 to 13.5 % over the record
and 6.9 to 8.9 % over the .noise integral, within 15 % of both. At capacitance low and 125 C it
predicts 101.74 uVrms. The edge gap comes within 13.4 ps of the tone bench at every corner.

.. list-table:: Pedestal at tt
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - ped_mv, nominal
     - 0
     - -1.3e-7
   * - ped_mv sigma over 40 samples
     - 0.0177
     - 0.0234
   * - ped_mv, mean - 3 sigma and mean + 3 sigma
     - -0.053 and 0.053
     - -0.0675 and 0.0729
   * - cm_step_mv
     - -11.13
     - -22.54

The simulated sigma is 32 % over the prediction, and the common-mode step twice the prediction, so
both miss the 15 %. The estimate leaves out the gate overlap capacitance, whose clock feedthrough
is about as large as the channel charge at a 150 ps fall, and the mismatch of the cross switch. A
cross switch of 35 um beside Vcm switches of 3.5 um holds most of the top plates' charge, and the
two Vcm switches' mismatch then tilts the split of the cross switch's charge. The row's bound of 2 mV is 27 times the simulated mean
plus 3 sigma. The nominal differential pedestal of the plan's design, about
-0.2 mV, came from its cross switch of four fingers, whose drain strips are two and source strips
three. The sized cross switch has seven fingers, four strips each side, and its pedestal is under
2e-6 mV at every corner.

.. list-table:: Clock edges of the sized design
   :header-rows: 1

   * - corner
     - fall predicted (ps)
     - fall of gate_vcm simulated (ps)
     - skew predicted (ps)
     - skew simulated (ps)
   * - tt
     - 150.0
     - 150.2
     - 109.0
     - 107.3
   * - ss_hot
     - 207.1
     - 213.0
     - 159.6
     - 149.3
   * - ss_cold
     - 160.5
     - 164.7
     - 156.3
     - 157.2
   * - ff_cold
     - 120.0
     - 116.5
     - 74.4
     - 78.4

The clock bench (``signoff sim signoff/sampler.toml clock``) gives the falls and skews of the sized
generator. The ratios measured on the plan's generator hold within 7 % at these corners.

Design review R2 and A3
-----------------------

The sizer predicts the quarter-width fault at every corner, with the input switches at a quarter of
their width and each group at least 0.42 um.

.. list-table:: Input switches at a quarter width
   :header-rows: 1

   * - corner
     - sfdr_db predicted
     - sfdr_db simulated
     - bw_mhz predicted
     - bw_mhz simulated
   * - tt
     - 63.50
     - 58.92
     - 454
     - 355.3
   * - ss_hot
     - 50.68
     - 45.57
     - 219
     - 156.9
   * - ss_cold
     - 48.90
     - 40.90
     - 247
     - 168.9
   * - ff_cold
     - 77.81
     - 71.52
     - 877
     - 645.2
   * - sf_cold
     - 66.47
     - 62.19
     - 552
     - 434.4
   * - sf_hot
     - 64.77
     - 61.56
     - 415
     - 329.5
   * - fs_cold
     - 62.69
     - 55.15
     - 497
     - 363.5
   * - fs_hot
     - 61.44
     - 56.10
     - 372
     - 280.1

SFDR falls under 50 dB at ss_cold in the prediction, and the model reads high, so the fault
input_switch_quarter_sfdr was expected to catch. The bandwidth falls under 500 MHz at six corners in
the prediction. The simulated figures come from ``signoff sim signoff/sampler.toml tone`` and ``...
track`` in a copy of the project with tests/faults/input_switch_quarter.patch applied and ``make
sampler-views`` run. SFDR falls under the row at ss_hot and ss_cold and the bandwidth at seven
corners, so both faults catch. The quarter width costs 8.1 to 12.4 dB of SFDR in ngspice against 9.8
to 10.8 dB in the prediction. The bandwidth estimate reads high by 26 to 46 %, most at ss_cold. The
estimate scales a 10 um device's table with width, whereas at a quarter width every group but the
two largest is under 1 um wide. A narrow device turns off at a higher gate level (design review B7
found 105 mV more at 0.42 um at ss_cold), so its conductance per um at the top of the swing lies
under the table's. We take this to be the main cause, but did not run a separate check of it.

The trunk budget in the design file is 5 ohm at res_high and 125 C. The largest budget that keeps
the bandwidth row with its margin is 26.3 ohm at ss_cold and 5.0 ohm at ss_hot, since the search
used up the margin there. An extraction of the trunk must therefore read under 3.5 ohm, the budget
over the factor of 1.44 of design review A3. test_size.py moves the budget 0.01 ohm either side of
its limit at ss_cold and ss_hot.

Clock order on the sized design
-------------------------------

tests/faults/clock_order.patch swaps the two drivers. The same commands in a patched copy gave the
figures below, beside the clean runs.

.. list-table::
   :header-rows: 1

   * - figure
     - clean
     - reversed
   * - sfdr_db at ss_cold, the least of the eight corners
     - 53.13
     - 51.41
   * - sfdr_db at ss_hot
     - 56.65
     - 53.92
   * - edge_gap_ps, the least of the eight corners
     - 61.3 at ff_cold
     - -179.5 at ss_cold
   * - ped_mv over 40 samples at tt, mean - 3 sigma and mean + 3 sigma
     - -0.0675 and 0.0729
     - -0.1065 and 0.1216
   * - cm_step_mv at tt, nominal
     - -22.54
     - -12.53

SFDR stays above the 50 dB row and the pedestal well inside its bounds, so clock_order_distortion
and clock_order_pedestal stay listed misses, as on the plan's design (design review R1). The edge
gap turns negative at every corner, and the edge-order test catches the fault at tt.

Benchmark
---------

``roavol size --trials 300 --jobs 6 --write design/sampler.json`` took 328 s of wall time on six
cores (cores 2 to 7 under taskset), of which the search and the polish took 256 s and the clock
generator's sizing with ngspice the rest. The model ran in six worker processes.

One design point at the eight corners and the noise corner, ``size.predict_all`` with the model,
took 3.38 s on one core, the mean of three runs. The spec benches of the same point, tone, twotone,
track, noise and pedestal without mismatch at the eight corners, took 1155 s of user time under
``signoff sim`` (174, 327, 22, 610 and 23 s), so the sizer is about 340 times faster than ngspice for
one point.

Tests
-----

tests/test_size.py holds the sizer's tests. The worst case is taken on unequal figures in both orders
for a row with a minimum and one with a maximum. Each of the eight bounds is checked just past and
just inside its limit with its margin, and the trunk budget just past and just inside its limit at
ss_cold and ss_hot. A missing, garbled or foreign corner file, a corner of the made-up name nokit,
a file made for the kit nokit and bounds with no feasible point each fail with a clear message. The
unit capacitance, the noise, the area and the skew bound are checked against hand calculations, and
the edge gap against the clock bench's figures in the corner file. The bandwidth estimate is run
against the track bench at ss_hot and the noise estimate against the noise bench's .noise integral
at tt, each within 15 %. tests/test_corners.py checks the corner file's generator, and
tests/faults/minmax_swap.patch, a deliberate test bug that swaps min and max in the worst case, is
the fault minmax_swap of signoff/sampler.toml, which must fail the sizer's tests.
