Fall-time study
===============

The study repeats the simulation of distortion against clock fall time of the paper on track-and-hold
distortion (Yu, Sen and Leung), sections V and V-A, on sky130 devices. It is the evidence for where
the model library can be trusted. Every figure below was made by ``make study`` on this tree, unless
its section names another run. ``make study`` runs ``python -m roavol.study run``, ``python -m
roavol.study agreement`` and ``python study/plot.py``. It took 2 min 25 s on the eight cores of this
machine (15.5 CPU minutes), and it ends with an error, because the agreement misses its bar at 25.1
MHz.

Circuit
-------

One sky130_fd_pr__nfet_01v8 samples the input onto one sky130_fd_pr__cap_mim_m3_1. The bench is
benches/switch.sp with its default switch and load.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - switch
     - nfet_01v8, W = 10 um, L = 0.15 um, one finger, body at 0 V, the diffusion geometry of our cells
   * - load
     - cap_mim_m3_1 of 10 um by 10 um, 206.0 fF by the bench's AC reading
   * - corner
     - tt, 27 C
   * - input
     - 0.2 V amplitude on 0.5 V, at 100.3 MHz and at 25.1 MHz
   * - gate
     - 1.8 V while tracking, then a linear fall to 0 V, where the fall time is the whole ramp
   * - fall times
     - 10, 20, 40, 80, 120, 160, 240, 320, 480, 640, 960 and 1280 ps, and 2560 and 5120 ps at 25.1 MHz
   * - two tones
     - 0.1 V each at 100.3 and 100.4 MHz, the paper's pair

Method
------

Each record point is one short run in which the input has the phase 2 pi n / N when the gate starts
to fall. The run tracks for 0.4 ns, opens the switch and reads the held value 100 ps after the end of
the ramp. The track time is 13.4 time constants of the on-resistance (136.5 ohm) and the load with the
switch's drain (219.3 fF). The held values form a coherent record of N = 32 points. All points of one
fall time run in one ngspice process with one thread, stepped by alterparam and reset. The maximum
time step is 0.1 ps over the whole run.

The floor is the same bench with the transistor replaced by a linear switch. Its conductance k (Vov -
(1.8 V - gate)) follows the gate edge and cuts off where the transistor does at the bias, but it does
not follow the signal. A figure within 20 dB of the floor, or an empty bin, is written at no less than
the floor and flagged, and it is left out of claims and of the agreement (design review R7). The
floor_db column holds the higher of the floor's HD2 and HD3.

The two-tone sweep uses N = 64 with the tones on bins 1 and 9, so IM3 falls on bins 7 and 17. The post
script checks every product of up to fifth order, aliased sums included, against both IM3 bins and
fails on a collision (design review R4). im3_db is the worse product against the weaker tone.

Every transistor run is repeated with a maximum step of 0.05 ps. The same bench also runs at 1 MHz,
where the three parts of the paper have all but vanished, because each scales with frequency. That
reference shows the distortion that does not depend on frequency.

The model's inputs come from operating points alone. They are the device table at tt (k, Vov, the
body slope n and the curvature at a gate of 1.8 V and a channel of 0.5 V, see the model library) and
the bench's AC reading of the MIM. study/inputs_tt.json lists them. Nothing is fitted to the sweep.

Results
-------

.. image:: ../study/fall_time_tt.png

The tables are study/fall_time_tt.csv (HD2 and HD3), study/im3_tt.csv (IM3), study/reference_tt.csv
(1 MHz), study/step_tt.csv (the maximum-step check) and study/agreement_tt.csv (every figure beside
the model, with its parts, its region and its difference).

At 100.3 MHz the three regions of the paper appear in HD3. It is flat at -61.9 dB up to 40 ps, dips to
-69.2 dB at 480 ps and rises beyond 640 ps. HD2 has no dip at this frequency, because its sampling
error passes its continuous-time part at about 160 ps. The paper finds the same for HD2 and IM2. At
25.1 MHz HD3 is flat at -73.7 dB up to 120 ps, rises to a bump of -68.8 dB at 480 ps, falls into a
notch of -84.1 dB at 960 ps and rises again beyond 1280 ps. The bump and the notch are not in the
paper. The 1 MHz reference reads HD3 of -69.1 dB at 320 ps and -68.0 dB at 480 ps, so the bump is the
frequency-independent part. HD2 at 1 MHz peaks at -51.5 dB near 160 ps, which also lifts HD2 at 25.1
MHz between 40 and 320 ps.

The frequency-independent part comes from the charge of the channel, which the gate pushes out while
the switch opens. Its share on the capacitor depends on the overdrive, and so on the input, most
strongly where the fall time is near the switch's time constant over its overdrive. The paper removed
this charge from its own simulations with a device model without capacitance. Our bench keeps the kit's
model whole.

Slopes of the rise
------------------

The slopes are least-squares fits over the counted rising points of each figure, against the
logarithm of the fall time.

.. list-table::
   :header-rows: 1

   * - figure
     - frequency
     - points
     - ngspice (dB per decade)
     - model over the same points
   * - HD2
     - 100.3 MHz
     - 7, 160 to 1280 ps
     - 17.5
     - 18.8
   * - HD3
     - 100.3 MHz
     - 2, 960 and 1280 ps
     - 43.7
     - 38.4
   * - HD2
     - 25.1 MHz
     - 9, 160 to 5120 ps
     - 16.3
     - 19.4
   * - HD3
     - 25.1 MHz
     - 2, 2560 and 5120 ps
     - 39.8
     - 39.3

The paper gives 20 dB per decade for HD2 and 40 dB per decade for HD3. HD3 meets its slope within 4
dB per decade at both frequencies. HD2 rises more slowly than 20 dB per decade over the fitted points,
because its continuous part and, at 25.1 MHz, the frequency-independent part still add at the short
end. Between the last two points it rises at 19.7 dB per decade at 100.3 MHz and at 19.9 dB per decade
at 25.1 MHz.

Floor and time step
-------------------

The floor lies between -195 and -290 dBc at every fall time and frequency, at least 126 dB under
every figure, so no figure is flagged. The linear switch leaves the signal's path linear, so its
floor only shows the solver's rounding. The maximum-step check is the stricter test of the step.
Halving the maximum step to 0.05 ps moved no figure by more than 0.024 dB (HD2 at 1 MHz and 10 ps).

Second simulation
-----------------

benches/track_hold.sp runs the same switch and load in one long transient with a periodic clock and
a continuous input, at 10 ps. The clock runs at 32/5 of the input frequency, so 32 held values span
5 input periods, and two edges settle before the record starts. Its FFT gives HD2 of -49.116 dB and
HD3 of -61.847 dB, the same as the phase steps to within 0.001 dB (tests/test_track_hold.py). The
check confirms the phase-step method, the operating-point start and the read instant. It uses the same
device models and solver, so it cannot catch an error in them.

Short form in CI
----------------

tests/test_study.py runs the floor and 20, 480 and 1280 ps at 100.3 MHz with N = 16 on two workers
and compares them with study/fall_time_tt.csv within 0.05 dB. The short record moves HD2 by less than
0.001 dB and HD3 by less than 0.008 dB. It moves the floor by up to 40 dB, because the floor is
rounding.

Agreement
---------

The rule was fixed in roavol.study before the first comparison. A figure is flat where the model's
sampling-error part is at least 6 dB under its continuous-time part, rising where it is at least 6 dB
over it, and dip otherwise. A flat or rising figure that is not flagged is counted, and it agrees when
the model is within 3 dB of ngspice. At least 80 % of the counted HD2 and HD3 figures must agree at
each frequency.

.. list-table::
   :header-rows: 1

   * - figures
     - counted
     - within 3 dB
     - share
   * - HD2 and HD3 at 100.3 MHz
     - 19
     - 19
     - 100 %
   * - HD2 and HD3 at 25.1 MHz
     - 23
     - 17
     - 74 %
   * - IM3 at 100.3 and 100.4 MHz, outside the bar
     - 11
     - 7
     - 64 %

The bar is met at 100.3 MHz and missed at 25.1 MHz. ``python -m roavol.study agreement`` prints every
miss, and they are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - frequency
     - fall (ps)
     - region
     - ngspice (dBc)
     - model (dBc)
     - 1 MHz reference (dBc)
   * - HD2
     - 25.1 MHz
     - 160
     - rising
     - -49.6
     - -54.7
     - -51.5
   * - HD2
     - 25.1 MHz
     - 240
     - rising
     - -48.5
     - -51.9
     - -51.5
   * - HD3
     - 25.1 MHz
     - 240
     - flat
     - -71.1
     - -77.4
     - -71.7
   * - HD3
     - 25.1 MHz
     - 320
     - flat
     - -69.2
     - -78.0
     - -69.1
   * - HD3
     - 25.1 MHz
     - 480
     - flat
     - -68.8
     - -78.2
     - -68.0
   * - HD3
     - 25.1 MHz
     - 640
     - flat
     - -70.9
     - -77.3
     - -69.2
   * - IM3
     - 100.3 MHz
     - 240
     - flat
     - -73.1
     - -77.3
     - -74.2
   * - IM3
     - 100.3 MHz
     - 320
     - flat
     - -71.6
     - -77.8
     - -71.6
   * - IM3
     - 100.3 MHz
     - 480
     - flat
     - -71.8
     - -77.7
     - -70.5
   * - IM3
     - 100.3 MHz
     - 1280
     - rising
     - -71.8
     - -68.3
     - -82.5

The reference column holds the 1 MHz figure of the same fall time. For IM3 it is the 1 MHz HD3 less
2.5 dB, which is how a memoryless cubic scales from one tone of 0.2 V to two tones of 0.1 V. Every
miss but the last lies where the frequency-independent part is within 3 dB of the figure, so these
misses are the channel charge, which the model leaves out. The last one is the rise of IM3, where the
model's parts add and those of ngspice partly cancel. The model's sampling part alone reads -69.7 dB
there.

Attempts at the 25.1 MHz bar
----------------------------

Three attempts were made, each with inputs from operating points alone.

1. The model library as it stands gives 17 of 23 (74 %).
2. The model's device law with the channel charge added, solved directly by
   tools/injection_check.py. Half of the channel's charge leaves through the capacitor's side while
   the channel conducts, and the overlap couples the gate throughout. The channel capacitance is
   -(cdg + csg) = 9.98 fF and the overlap cgdo = 2.46 fF at the bias. This misses the 1 MHz reference
   by 2 to 18 dB in HD2 and by 6 to 17 dB in HD3 between 80 and 640 ps, so it was not carried into the
   kernels. The law's conductance near cut-off is well above the device's (2.3 mS against 0.69 mS at a
   gate of 1.3 V), so in the law the switch takes most of the charge back.
3. The same charge split with the device's own conductance and channel charge from a DC sweep of
   gate and channel level, solved directly by the same tool (``python tools/injection_check.py``, 6 min 48 s
   on one core). It agrees with the 1 MHz reference within
   1.0 dB and with every 25.1 MHz figure from 10 to 1280 ps within 0.3 dB.

The third attempt confirms the cause, but it is a direct solution and not the model's kernels. A
kernel form would expand the device's conductance and charge in a third-order series about the bias
through the cut-off, where the input's 0.2 V swing spans many times the few tens of millivolts over
which the channel turns off. We do not expect such a series to converge, so the 25.1 MHz score stays
at 74 % and the agreement row stays open with that figure.

Where the model can be trusted
------------------------------

The model follows ngspice within 3 dB wherever the paper's three mechanisms rule, at both frequencies
and for HD2, HD3 and IM3. It reads 1 to 1.4 dB under ngspice in the flat region. It misses where the
channel charge of a single switch depends on the input, which is strongest at slow edges and low
input frequencies. Our sampler is a bottom-plate sampler. Its Vcm switch opens first and sees no
input, so the input switch's charge does not reach the held charge (the paper, section VI). That case
is not simulated here, and the sampler's own benches will show it.
