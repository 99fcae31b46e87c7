Sizing of the sampler
=====================

``roavol size`` chooses the input switches, the Vcm and cross switches, the channel length, the unit
capacitor, the clock fall time and the skew between the two edges. It predicts every binding row of
the specification at the eight locked corners, and the noise also at capacitance low and 125 C, keeps
the worst corner of each row, and searches for the cheapest point that meets every row with a stated
margin. ``roavol size --write design/sampler.json`` writes the chosen sizes and then sizes the clock
generator for them with ngspice (``python -m roavol.clock``), so that ``make`` builds the sized design
with no other change. The sized design was then run through the tone, twotone, track, noise, pedestal
and clock benches at the eight corners, and this document puts the predicted and simulated figures
side by side.

Sized design
------------

The search was run as ``cp tests/cases/design_plan.json design/sampler.json`` followed by ``roavol
size --trials 300 --jobs 6 --write design/sampler.json``. The plan's design is the starting point of
the document Sampler schematic and benches, and the sized one is now in design/sampler.json.

.. list-table::
   :header-rows: 1

   * - part
     - plan
     - sized
   * - input switches, one side, the design file's total (W/L, um)
     - 60/0.15
     - 27.15/0.15
   * - input switches, one side, the groups' sum with each at 0.42 um or more (um)
     - 60.37
     - 27.99
   * - Vcm switch, each (W/L, um)
     - 20/0.15
     - 2.395/0.15
   * - cross switch (W/L, um)
     - 20/0.15
     - 28.73/0.15
   * - unit capacitor side (um)
     - 1.8
     - 1.435
   * - capacitance a side at tt (pF)
     - 1.95
     - 1.29
   * - fall time at tt (ps)
     - 100
     - 115
   * - skew at tt (ps)
     - 200
     - 83
   * - early and late driver, n device (W/L, um)
     - 2.965/0.15 and 5.72/0.15
     - 1.47/0.15 and 2.25/0.15
   * - delay inverters, n device (W/L, um)
     - 0.42/0.325
     - 0.42/0.185
   * - estimated area (um2)
     - 9125
     - 7298
   * - gate charge of the sampling switches (fC)
     - 406
     - 201

The bit drivers, the logic, the path budgets of 5 ohm each and the finger width stay as the plan has
them. The cross switch does most of the differential work. Its resistance counts once in the
differential loop, whereas a Vcm switch counts in series with the other, so per unit of gate charge
the cross switch gives four times the conductance. The Vcm switches only hold the top plates' common
mode, and the common-mode row keeps them from shrinking further (0.95 of its bound at ss_hot).

Estimates
---------

Every figure below is predicted for one design point at one corner. The device figures come from
the nfet_01v8 tables of the model library (10 um wide, at the point's length), scaled in proportion
to width, at the corner's supply on the gate. The input switches are taken as one device of the
groups' widths in all, each group at least 0.42 um.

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
   mode and with 0.2 V of offset each way, and the lesser bandwidth of the two is kept (design
   review B1). Each side's input resistance is the switches' on-resistance, 250 ohm um over the
   width on each terminal for contacts, and the trunk budget. The top plate sees half of the branch
   formed by the cross switch beside the two Vcm switches in series, each Vcm switch with its
   contacts and the top-plate path budget (design review A4). The bottom plate carries the input
   switches' drain capacitance and the off bit drivers' drain capacitance less the channel's half of
   their gate capacitance, and the top plate the drain capacitance of the Vcm and cross switches.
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
     - unit of 1.435 um (fF)
     - fall of gate_vcm (ps)
     - skew (ps)
     - skew against tt
   * - tt
     - 5.024
     - 100.2
     - 200.5
     - 1.000
   * - ss_hot
     - 6.294
     - 138.3
     - 293.7
     - 1.464
   * - ss_cold
     - 6.294
     - 107.2
     - 287.6
     - 1.434
   * - ff_cold
     - 3.952
     - 80.1
     - 136.9
     - 0.683
   * - sf_cold
     - 5.024
     - 89.8
     - 196.4
     - 0.979
   * - sf_hot
     - 5.024
     - 114.6
     - 215.3
     - 1.074
   * - fs_cold
     - 5.024
     - 91.0
     - 185.4
     - 0.924
   * - fs_hot
     - 5.024
     - 120.4
     - 215.2
     - 1.073
   * - cap_low_hot
     - 3.952
     - 
     - 
     - 

Rows and margins
----------------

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
     - 8 dB
     - 58 dB
     - the model's largest miss at ss_cold, 8.0 dB with the input switches at a quarter width on a
       first sizing
   * - im3
     - at most -50 dBc
     - 8 dB
     - -58 dBc
     - the model read 4.3 to 7.3 dB under the twotone bench on the plan's design at seven corners
   * - bandwidth
     - at least 500 MHz
     - 20 %
     - 600 MHz
     - the 15 % agreement that the estimate must reach, and 5 % for the wiring capacitance that the
       benches lack until the layout is extracted
   * - noise
     - at most 120 uVrms
     - 15 %
     - 102 uVrms
     - the agreement that the estimate must reach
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

The IM3 figures on the plan's design come from ``roavol size --design tests/cases/design_plan.json
--evaluate`` against the twotone figures of the document Sampler schematic and benches. The first
sizing was the search of this document with margins of 6 dB and 15 % for SFDR and bandwidth. It
chose input switches of 23.55 um, a Vcm switch of 3.46 um, a cross switch of 34.89 um and units of
1.43 um, and read 53.13 dB at ss_cold in the tone bench against 58.84 dB predicted. With its input
switches at a quarter width it read 40.90 dB against 48.90 dB. Its bandwidth read 522.7 MHz at
ss_hot against 575 MHz predicted. The margins were raised to the figures above after a review of
that sizing (design review, review of the sizer) and the search was run again.

Search
------

The search is optuna's TPE sampler with seed 1 and 300 trials over the variables below, at the
shortest channel length with device tables. The top-plate branch is searched as its width in
cross-switch terms, the cross switch plus half a Vcm switch, which sets the differential
conductance, and as the share of that width that the Vcm switches carry. Each row is a constraint of
the sampler, the distance past its bound in tens of dB or in shares of the bound. A trial first gets
the cheap estimates at every corner, about 7 ms, and the model runs only when they hold, first at the
two corners that failed last and then at the other six, stopping after a stage that fails.

The objective is the area plus the gate current that the clock generator must supply, the switches'
gate charge over the fall time, each relative to the plan's point. Every width and the unit raise it
and a slower fall lowers it, so the best point lies where rows bind. After the trials, each variable
in turn is halved toward its cheaper end eight times while every row holds. Three trades follow,
each moving one variable toward its cheaper end and another the least way back that restores every
row: the Vcm share against the unit, whose noise the Vcm switches' junctions lower through the gain,
and the input width and the branch width against each other. The polish runs twice. It then runs
again from the same values at each longer length with device tables, 0.18 um here, and a longer
length is kept only if it costs less. The search prints each better trial, a line every 50 trials and
each step of the polish, then the predicted table, the rows with their worst corners, the
quarter-width prediction and the path budgets.

.. list-table:: Variables of the search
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
   * - branch width, cross switch plus half a Vcm switch (um)
     - 0.63
     - 60
     - 0.01
   * - share of the branch in the Vcm switches
     - 0
     - 1
     - 0.01
   * - fall time at tt (ps)
     - 50
     - 115
     - 1

The fall at every corner stays under the 160 ps at which the fall-time study finds the channel
charge, which the model leaves out, beginning to rule. The gate_vcm fall at ss_hot is 1.380 times
that at tt, so the fall at tt is bounded at 115 ps.

The best trial had an objective of 1.2894, and the polish brought it to 1.2303. At 0.18 um the same
values missed a row, so the length stayed at 0.15 um. The bandwidth row binds at ss_hot (600.1
against 600 MHz), the noise row at capacitance low and 125 C (101.94 against 102 uVrms), and the
common-mode row comes to 0.95 at ss_hot.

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
     - model over ngspice (dB)
     - im3_dbc predicted
     - im3_dbc simulated
     - model under ngspice (dB)
   * - tt
     - 74.85
     - 71.67
     - 3.2
     - -87.59
     - -80.40
     - 7.2
   * - ss_hot
     - 61.57
     - 57.97
     - 3.6
     - -74.29
     - -69.61
     - 4.7
   * - ss_cold
     - 59.90
     - 54.70
     - 5.2
     - -72.63
     - -66.29
     - 6.3
   * - ff_cold
     - 89.67
     - 82.31
     - 7.4
     - -102.42
     - -87.58
     - 14.8
   * - sf_cold
     - 78.00
     - 73.86
     - 4.1
     - -90.75
     - -81.64
     - 9.1
   * - sf_hot
     - 76.18
     - 73.63
     - 2.5
     - -88.92
     - -82.45
     - 6.5
   * - fs_cold
     - 74.03
     - 69.16
     - 4.9
     - -86.78
     - -77.75
     - 9.0
   * - fs_hot
     - 72.67
     - 69.70
     - 3.0
     - -85.41
     - -79.28
     - 6.1

The model reads SFDR high by more than 3 dB at six corners and IM3 low by more than 3 dB at all
eight, so there the prediction misses ngspice by more than the 3 dB that we aimed for. We have not
found the cause. The input switches' resistance changes by a factor of 2.3 over the swing at ss_hot,
which a third-order expansion about the common mode cannot follow, but ff_cold, where it changes
least, misses most (7.4 dB in SFDR and 14.8 dB in IM3). The nonlinear junction capacitance of the
bottom plates and the gate's feedthrough, both left out of the model, are the next candidates, and
no floor run was made for the sampler (design review B5). The margin of 8 dB covers the miss at
ss_cold, the corner that binds, where the sized design reads 54.70 dB, 4.7 dB over the row. IM3 lies
16.3 dB inside its row at ss_cold.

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
     - 1201
     - 1108.3
     - 78.87
     - 70.22
     - 73.70
     - 65.0
     - 62.7
   * - ss_hot
     - 600
     - 553.9
     - 81.32
     - 72.17
     - 76.23
     - 93.2
     - 84.6
   * - ss_cold
     - 694
     - 625.5
     - 62.26
     - 55.27
     - 58.15
     - 98.0
     - 82.7
   * - ff_cold
     - 2251
     - 1929.2
     - 78.23
     - 68.41
     - 71.32
     - 44.0
     - 51.3
   * - sf_cold
     - 1449
     - 1294.2
     - 69.73
     - 62.00
     - 64.78
     - 65.5
     - 61.5
   * - sf_hot
     - 1098
     - 1028.1
     - 91.08
     - 81.26
     - 85.22
     - 68.0
     - 64.3
   * - fs_cold
     - 1314
     - 1168.3
     - 69.34
     - 61.50
     - 64.58
     - 60.7
     - 60.6
   * - fs_hot
     - 990
     - 928.8
     - 90.55
     - 80.45
     - 84.79
     - 67.0
     - 67.6

The bandwidth estimate reads 6.6 to 12.5 % high at seven corners and 16.7 % high at ff_cold, which
misses the 15 %. The track bench charges the top-plate budget in series with each input, 10 ohm more
in the loop than the placement of design review A4, and at ff_cold, where the switches are
strongest, that and the fixed contact and path resistance weigh most. The sized design reads
553.9 MHz at ss_hot, 10.8 % over the row. The noise estimate reads 12.1 to 14.4 % over the record
and 6.7 to 9.7 % over the .noise integral, within 15 % of both. At capacitance low and 125 C, where
the noise row binds, ``.venv/bin/python tools/noise_runs.py cap_low`` on the sized design reads
90.25 uVrms in the record and 95.02 uVrms in the integral, against 101.94 uVrms predicted. The edge
gap comes within 15.3 ps of the tone bench at every corner.

.. list-table:: Pedestal at tt
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - ped_mv, nominal
     - 0
     - -0.296
   * - ped_mv sigma over 40 samples
     - 0.0158
     - 0.0156
   * - ped_mv, mean - 3 sigma and mean + 3 sigma
     - -0.047 and 0.047
     - -0.341 and -0.247
   * - cm_step_mv
     - -9.01
     - -18.77

The sigma comes within 2 % of the 40 samples. The nominal pedestal and the common-mode step miss.
The estimate leaves out the gate overlap capacitance, whose clock feedthrough is about as large as
the channel charge, which is why the step reads twice the prediction. The nominal pedestal comes from
the cross switch's fingers. Its six fingers have three drain strips and four source strips, so topp
and topn see unequal junctions. The first sizing's cross switch had seven fingers, four strips on
each side, and read under 2e-6 mV at every corner. The pedestal without mismatch runs from -0.221 to
-0.374 mV over the corners, and the row's bound of 2 mV is 5.9 times the farthest mean minus 3 sigma.

.. list-table:: Clock edges of the sized design
   :header-rows: 1

   * - corner
     - fall predicted (ps)
     - fall of gate_vcm simulated (ps)
     - skew predicted (ps)
     - skew simulated (ps)
   * - tt
     - 115.0
     - 115.4
     - 83.0
     - 83.6
   * - ss_hot
     - 158.7
     - 162.3
     - 121.6
     - 117.4
   * - ss_cold
     - 123.0
     - 127.1
     - 119.0
     - 114.5
   * - ff_cold
     - 92.0
     - 90.2
     - 56.7
     - 65.5

The clock bench (``signoff sim signoff/sampler.toml clock``) gives the falls and skews of the sized
generator. The ratios measured on the plan's generator hold the falls within 4 % and the skews within
9 ps, the largest at ff_cold, where the skew reads longer than predicted.

Design review R2 and A3
-----------------------

The sizer predicts the quarter-width fault at every corner, with the input switches at a quarter of
their width and each group at least 0.42 um. The simulated figures come from ``signoff sim
signoff/sampler.toml tone`` and ``... track`` in a copy of the project with
tests/faults/input_switch_quarter.patch applied and ``make sampler-views`` run.

.. list-table:: Input switches at a quarter width
   :header-rows: 1

   * - corner
     - sfdr_db predicted
     - sfdr_db simulated
     - bw_mhz predicted
     - bw_mhz simulated
   * - tt
     - 64.27
     - 60.17
     - 482
     - 391.6
   * - ss_hot
     - 51.43
     - 46.48
     - 233
     - 176.2
   * - ss_cold
     - 49.68
     - 42.06
     - 264
     - 191.5
   * - ff_cold
     - 78.59
     - 72.49
     - 929
     - 701.5
   * - sf_cold
     - 67.24
     - 63.27
     - 586
     - 472.3
   * - sf_hot
     - 65.55
     - 62.77
     - 441
     - 365.6
   * - fs_cold
     - 63.47
     - 56.40
     - 528
     - 399.4
   * - fs_hot
     - 62.21
     - 57.41
     - 395
     - 313.5

SFDR falls under 50 dB at ss_cold in the prediction and at ss_hot and ss_cold in ngspice, and the
bandwidth under 500 MHz at five corners in the prediction and at seven in ngspice, so both faults
catch. The quarter width costs 9.8 to 12.8 dB of SFDR in ngspice against 10.1 to 11.1 dB in the
prediction. The bandwidth estimate reads high by 21 to 38 %, most at ss_cold. The estimate scales a
10 um device's table with width, whereas at a quarter width every group but the two largest is under
1 um wide. A narrow device turns off at a higher gate level (design review B7 found 105 mV more at
0.42 um at ss_cold), so its conductance per um at the top of the swing lies under the table's. We
take this to be the main cause, but did not run a separate check of it.

The trunk budget in the design file is 5 ohm at res_high and 125 C. The largest budget that keeps
the bandwidth row with its margin is 26.3 ohm at ss_cold and 5.0 ohm at ss_hot, since the search used
up the margin there. An extraction of the trunk must therefore read under 3.5 ohm, the budget over
the factor of 1.44 of design review A3. test_size.py moves the budget 0.01 ohm either side of its
limit at ss_cold and ss_hot.

Clock order on the sized design
-------------------------------

tests/faults/clock_order.patch swaps the two drivers. The same commands in a patched copy gave the
figures below, beside the clean runs.

.. list-table::
   :header-rows: 1

   * - figure
     - clean
     - reversed
   * - sfdr_db, the least of the eight corners
     - 54.70 at ss_cold
     - 49.94 at ff_cold
   * - sfdr_db at ss_cold
     - 54.70
     - 52.02
   * - edge_gap_ps, the least of the eight corners
     - 51.3 at ff_cold
     - -111.1 at ss_cold
   * - ped_mv over 40 samples at tt, mean - 3 sigma and mean + 3 sigma
     - -0.341 and -0.247
     - -0.427 and 0.375
   * - cm_step_mv at tt, nominal
     - -18.77
     - -15.06

With the Vcm switches opening last, SFDR at ff_cold falls from 82.31 to 49.94 dB, under the row by
0.06 dB, so the fault clock_order_distortion now catches, where on the plan's design it was a listed
miss. The Vcm switches of 2.4 um hold far less of the top plates' charge than the plan's 20 um ones,
so the top plates follow the input switches' opening more. The pedestal stays well inside its bounds,
so clock_order_pedestal stays a listed miss (design review R1). The edge gap turns negative at every
corner, and the edge-order test catches the fault at tt.

Benchmark
---------

``roavol size --trials 300 --jobs 6 --write design/sampler.json`` took 313 s of wall time on six
cores (cores 2 to 7 under taskset), of which the search and the polish took 273 s and the clock
generator's sizing with ngspice the rest. The model ran in six worker processes.

One design point at the eight corners and the noise corner, ``size.predict_all`` with the model,
took 2.59 s on one core, the mean of three runs. The spec benches of the same point, tone, twotone,
track, noise and pedestal without mismatch at the eight corners, took 1059 s of user time under
``signoff sim`` (157, 298, 16, 565 and 23 s), so the sizer is about 400 times faster than ngspice for
one point.

Tests
-----

tests/test_size.py holds the sizer's tests. The worst case is taken on unequal figures in both orders
for a row with a minimum and one with a maximum. Each of the eight bounds is checked just past and
just inside its limit with its margin, and the trunk budget just past and just inside its limit at
ss_cold and ss_hot. A missing, garbled or foreign corner file, a corner of the made-up name nokit, a
file made for the kit nokit and bounds with no feasible point each fail with a clear message. The
unit capacitance, the noise, the area, the skew bound and the fall bound are checked against hand
calculations, and the edge gap against the clock bench's figures in the corner file. The polish's
move of one variable is checked on a stand-in row, and it may stop one grid step short of a bound. The bandwidth
estimate is run against the track bench at ss_hot and the noise estimate against the noise bench's
.noise integral at tt, each within 15 %. tests/test_corners.py checks the corner file's generator.
tests/faults/minmax_swap.patch, a deliberate test bug that swaps min and max in the worst case, is
the fault minmax_swap of signoff/sampler.toml, which must fail the sizer's tests.
