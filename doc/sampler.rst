Sampler schematic and benches
=============================

The differential bottom-plate sampler is drawn as one flat schematic of kit devices, with its clock
generator and bit drivers. The tone, twotone, track, noise, pedestal and clock benches run on its
netlist at the eight locked corners, and signoff holds every binding row of the specification on the
schematic until the layout exists.

The figures of this document were taken on the plan's design point, now kept as
tests/cases/design_plan.json, before the sizer existed. ``roavol size`` has since chosen the sizes in
design/sampler.json, and the document Sizing of the sampler gives the sized design's figures at the
eight corners and its faults.

Design
------

Each side holds 256 cap_mim_m3_1 units of 1.8 um by 1.8 um, grouped by bit as 128, 64, 32, 16, 8,
4, 2 and 1 units and one terminating unit. The top plates of one side form topp or topn. Each group
has its own bottom plate, one input switch from inp or inn, a bit driver to vrefp and one to vrefn.
The terminating unit has only the driver to vrefn. Two Vcm switches tie the top plates to vcm and
the cross switch joins them. All switches are nfet_01v8 with their body on vss.

.. list-table:: Devices of the plan's design point
   :header-rows: 1

   * - part
     - size
     - gate
   * - input switches
     - 60/0.15 um per side in all, each group's share of the 256 units, never under 0.42 um
       (30, 15, 7.5, 3.75, 1.875, 0.94, 0.47, 0.42 and 0.42 um)
     - gate_input, the late edge
   * - Vcm switches
     - 20/0.15 um each
     - gate_vcm, the early edge
   * - cross switch
     - 20/0.15 um
     - gate_vcm
   * - bit drivers
     - 20/0.15 um per reference and side in all, scaled like the input switches
     - up and down lines of the driver logic
   * - logic
     - n 0.42/0.15 um, p 0.84/0.15 um, NOR p devices widened by the stack height
     - 

The sampled value is read on topp minus topn after both switches have opened and every driver has
taken its bottom plate to vrefn. It equals minus the sampled input times the charge-sharing gain.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - inp, inn
     - in
     - differential input, driven from a low-impedance source
   * - vcm
     - in
     - top-plate common mode
   * - vrefp, vrefn
     - in
     - references of the bit drivers
   * - topp, topn
     - in and out
     - top plates, to the comparator
   * - clk
     - in
     - sample clock, high while tracking
   * - dp[7:0], dn[7:0]
     - in
     - bits of the p and n arrays, 1 takes the bottom plate to vrefp, ignored while tracking
   * - vdd, vss
     - supply
     - 

The top plates are drawn as input and output pins, because xschem reads an output pin that only kit
devices touch as undriven.

Clock generator
---------------

The early edge is clk through two inverters to gate_vcm. The late edge is clk through two delay
inverters, a pre-driver and a final driver to gate_input. Each pre-driver is half of its final
driver, and every p device is twice its n device. The strength W/L of each final driver sets the
fall time at its gate net, and the channel length of the first delay inverter sets the skew.
``python -m roavol.clock design/sampler.json --write`` finds these three sizes by the secant method
on the clock bench at tt, run on the whole sampler's netlist with the layout's wiring capacitance
on each inner net (the document Layout of the sampler, sizing on the layout), and writes them into
the design file. A driver weaker than the minimum width allows
is lengthened. The fall time is taken from 90 % to 10 % of the supply and the skew between the
half-supply crossings of the two gates.

At a fall of 80 ps the bench's stop time can land on ngspice's step grid, and the last step is then
a rounding remainder of about 1e-22 s, on which ngspice stops or prints the last time twice. A run
that fails is therefore repeated once with the stop half a step later. Two points inside the
sizer's bounds that had stopped there, tests/cases/design_clock_short_fall_wide_input.json and
design_clock_short_fall_narrow_input.json, now size to within 3 % of their 80 ps falls and their
skews in test_clock.py.

.. list-table:: Clock generator of the design point
   :header-rows: 1

   * - device
     - n device W/L (um)
   * - early driver
     - 2.965/0.15
   * - late driver
     - 5.72/0.15
   * - delay inverters
     - 0.42/0.325

The bit drivers follow dp and dn in hold. Hold is a NOR of clk and of both gate lines, each delayed
by two inverters, so the drivers turn on two gate delays after the later of the two edges. When clk
rises they turn off through the hold NOR and the bit NOR gates, which is later than the input
switches turn on, so each track begins with a short current from the references through the bottom
plates into the inputs. Each bit has an inverter on its input and two NOR gates of hold_bar, one for
the line to vrefp and one for the line to vrefn. A test runs the operating points with clk high and
low and checks the driver lines.

Views
-----

``python -m roavol.schematic design/sampler.json cells`` writes cells/sampler.sch from the device
list of roavol.sampler, and ``tools/netlist.sh sampler cells cells`` netlists it with xschem into
cells/sampler.spice. ``make sampler-views`` runs both and writes the bench parameters. Both files
are generated and say so. signoff rebuilds them and compares them with the committed copies.

Benches
-------

The benches feed the sampler from bench sources at vcm 0.4 V, vrefp 0.6 V and vrefn 0.2 V, with the
input at a 0.4 V common mode. The schematic has no contact or wiring resistance, and the sampler
is signed off on its "c" extraction, which has none either (the document Layout of the sampler,
extraction modes). Each bench therefore puts three named resistors in series with each input. These
are the contact resistance of the switches, lumped, and the budgets of the shared input trunk and of
the top-plate path (design review S2). The values come from the design file through
build/design/sampler.spice, which the benches include.

.. list-table:: Series resistance of each input
   :header-rows: 1

   * - element
     - value
     - source
   * - rcontact
     - 16.6 ohm
     - 250 ohm um on each terminal over one side's 60.4 um of input switches, plus half of the
       top-plate branch, the cross switch beside the two Vcm switches in series
   * - rtrunk
     - 5 ohm
     - budget of the input trunk at res_high and 125 C (design file, paths)
   * - rtop
     - 5 ohm
     - budget of the top-plate path at res_high and 125 C (design file, paths)

The scaled groups share one RC, so one lumped contact resistance in the trunk gives the loop of one
contact resistance per switch. The 0.42 um groups hold four of the 256 units and settle faster. The
top-plate budget sits in series with the input rather than between the grid and the Vcm switch,
which charges it to the whole loop. Magic's "rc" extraction of the 30 um MSB switch adds 14.2 ohm at
tt and 0.4 V over the "c" one (Sampler cells, on-resistance), against 16.7 ohm from the lump's
figure at that width, so the lump is on the safe side.

The inputs are driven from ideal sources, and the bandwidth row is met with that drive. A source's
resistance adds to the series resistance of each input and lowers the bandwidth. Driven from a 50
ohm system terminated at the pins (25 ohm a side), the sampler misses the row at ss_hot at the ends
of the swing. The track bench at ss_hot with 25 ohm more in each rtrunk reads 441 MHz there.

The tone bench (benches/tone.sp) is the phase-step method of the paper on track-and-hold distortion
(Yu, Sen and Leung), section V-A. Each of N runs tracks a tone at fin = fs (1 + k / N) with fs = 20
MS/s for 4 ns, lets clk fall in 50 ps, and reads the top plates 2 ns later with every bit at 0. The
tone's phase at the clock edge is 2 pi k n / N in run n. The short form has N = 16 and k = 3, with a
maximum step of 10 ps, in one ngspice process. The input is 0.8 Vppd. roavol.tone reads the record
and prints the figures below. It fails on a missing or garbled log or edge file, a missing point and
a record without a tone.

.. list-table:: Figures of the tone bench
   :header-rows: 1

   * - figure
     - meaning
   * - sfdr_db
     - fundamental against the largest other bin but DC, bin N/2 counted once
   * - hd2_db, hd3_db
     - second and third harmonic of the differential record in dBc, an empty bin at -300 dB
   * - hd2_side_db
     - the worse HD2 of the topp and topn records alone
   * - gain_db
     - fundamental of the differential record against the 0.4 V differential input peak
   * - edge_gap_ps
     - time from gate_vcm falling through 0.4 V plus Vt to gate_input falling through 0.6 V plus Vt

Each Vt is the threshold of nfet_01v8 at the corner with its gate at the corner's supply and its
channel at 0.4 or 0.6 V, read from the device tables of the model library (10/0.15 um). A reversed
clock order reads negative. On the schematic each gate line is one net, so the far and near ends of
design review A5 wait for the layout.

The track bench (benches/track.sp) holds clk high and runs an AC analysis from the differential
source to the difference of the two sides' voltages across their capacitors, each the units'
weighted mean of bottom plate minus top plate. It reads the -3 dB frequency at the common mode and
with a DC offset of 0.2 V and -0.2 V on inp, the opposite on inn. roavol.track prints the least of
the three as bw_mhz, so the row holds the bandwidth at the worst level of the swing. The clock bench
(benches/clock.sp) holds the input at its common mode, lets clk fall once, and prints both fall
times, the skew and edge_gap_ps through roavol.tone.

The twotone bench (benches/twotone.sp) is the tone bench with two tones of 0.4 Vppd each, at fs (1 +
k1 / N) and fs (1 + k2 / N). In run n each tone has the phase 2 pi k n / N at the clock edge. The
short form has N = 32 on bins 4 and 5, so that the IM3 products 2 f1 - f2 and 2 f2 - f1 fall on bins
3 and 6, and the characterisation form has N = 64 on bins 1 and 9 (IM3 on bins 7 and 17). ``python
-m roavol.tone twotone`` checks the bin plan first and fails when any product up to fifth order,
aliased sums included, lands on an IM3 bin (design review R4). It then prints im3_dbc, the worse of
the two products against the weaker tone, and each product alone as im3_low_dbc and im3_high_dbc. It
also fails when the two tones differ by more than 3 dB, because the bench drives them equal and a
lost tone would otherwise leave only rounding in its bin.

The noise bench (benches/noise.sp) reads the sampled noise in track mode (design review R8). A
behavioural source forms the differential voltage across the capacitors, each side's bottom plates
weighted by their units less its top plate. A .noise analysis with clk high gives the loop's density
referred to inp at 10 MHz, where it is flat to within 0.05 % up to 1 GHz at tt and ss_hot. One noise
source sits in series with each input and carries half that density. ngspice 45 does not repeat
trnoise under a fixed seed, so the sources are gaussian trrandom sources, which hold a new value
every 20 ps and do repeat. A value of rms sigma held for a step T has the one-sided density 2
sigma^2 T below 1/T. The bench then records the capacitor voltage for 200 ns after 4 ns of settling,
with clk high and the sources on, and writes it on the sources' 20 ps grid. In track mode the
voltage is stationary, so each point of the record stands for the instant just before an early edge.
Two noiseless runs at differential inputs of +0.1 V and -0.1 V, read after the tone bench's readout,
give the charge-sharing gain. ``python -m roavol.noise`` prints vn_uvrms, the gain times the rms of
the 10,001 points of the record. It also prints vn_error_uvrms, the one-sigma error of that rms from
the record's own autocorrelation over 250 lags, and vn_track_uvrms, the gain times the .noise
integral from 1 MHz to 100 GHz, as a second method. One run of one ngspice process makes the
estimate at each corner. The statistical error is 1.5 to 2.5 % of the reading, larger at the slow
corners, whose loop correlates longer.

The points of the record lie at the ends of the sources' hold steps. There, the held steps cost a
single-pole loop only (T / tau)^2 / 12 of the variance, under 0.5 % for the fastest loop at ff_cold,
whereas the mean over the whole step would lose about T / (3 tau), 8 %.

The pedestal bench (benches/pedestal.sp) makes one sampling event at each of -0.4, 0 and +0.4 V
differential input, in one ngspice process, with the tone bench's track time and a readout of 3 ns.
The readout sets every bit
of the side whose input is high and clears the other side's. vrefn sits at the low input and vrefp
is 256/255 of the swing above it, so that each side's DAC level, with the terminating unit at vrefn,
equals its sampled input. The top plates then return to vcm but for the switches' charge, whatever
the charge-sharing gain. The bench prints topp minus topn after the readout at each level as
ped_fs_minus_mv, ped_zero_mv and ped_fs_plus_mv, and the post script roavol.pedestal prints ped_mv,
the signed reading of largest magnitude, which the rows judge. The bench fails when hold never
rises, because the readout has then not happened. At zero input the top plates' common mode less
vcm is cm_step_mv, the common-mode step that the switches' charge leaves on the top plates. The
drivers to vrefp settle slowest, and at ss_hot on the "c" extraction an 8 ns readout read every
level within 0.2 uV of the 3 ns one. Both runs put the bench on build/extracted/sampler.spice with
``phase_step.sampler_deck(bench, netlist, "ss_hot", {"readout": "8n"}, folder)`` and
``phase_step.simulate``, and the 3 ns run read the same -1.2168 mV as signoff at ss_hot.

Results at the eight corners
----------------------------

The tone, track and clock figures come from ``signoff sim signoff/sampler.toml tone``, ``... track``
and ``... clock`` on the design point above. signoff runs the corners of one command side by side.

.. list-table:: Tone bench, N = 16
   :header-rows: 1

   * - corner
     - sfdr_db
     - hd2_db
     - hd3_db
     - hd2_side_db
     - gain_db
     - edge_gap_ps
   * - tt
     - 75.17
     - -100.2
     - -75.17
     - -60.96
     - -0.132
     - 182.3
   * - ss_hot
     - 61.55
     - -99.8
     - -61.55
     - -50.44
     - -0.126
     - 265.1
   * - ss_cold
     - 58.92
     - -103.3
     - -58.92
     - -50.13
     - -0.122
     - 259.1
   * - ff_cold
     - 84.77
     - -100.5
     - -84.77
     - -67.46
     - -0.141
     - 124.0
   * - sf_cold
     - 77.62
     - -103.0
     - -77.62
     - -63.73
     - -0.111
     - 179.4
   * - sf_hot
     - 76.74
     - -100.3
     - -76.74
     - -60.90
     - -0.118
     - 196.2
   * - fs_cold
     - 73.52
     - -100.0
     - -73.52
     - -60.71
     - -0.144
     - 167.2
   * - fs_hot
     - 73.15
     - -96.9
     - -73.15
     - -58.51
     - -0.153
     - 194.7

HD3 sets the SFDR at every corner. The differential HD2 lies near -100 dB, where the two sides
cancel, and no claim is made on it. The gain of -0.11 to -0.15 dB is the charge sharing with the
junctions on the top plates.

.. list-table:: Track and clock benches
   :header-rows: 1

   * - corner
     - bw at 0.4 V (MHz)
     - bw at +0.2 V (MHz)
     - bw_mhz
     - fall of gate_vcm (ps)
     - fall of gate_input (ps)
     - skew (ps)
   * - tt
     - 1170
     - 1133
     - 1133
     - 100.2
     - 99.6
     - 200.5
   * - ss_hot
     - 671
     - 611
     - 611
     - 138.3
     - 137.7
     - 293.7
   * - ss_cold
     - 826
     - 706
     - 706
     - 107.2
     - 105.7
     - 287.6
   * - ff_cold
     - 1841
     - 1818
     - 1818
     - 80.1
     - 79.3
     - 136.9
   * - sf_cold
     - 1364
     - 1326
     - 1326
     - 89.8
     - 88.6
     - 196.4
   * - sf_hot
     - 1067
     - 1042
     - 1042
     - 114.6
     - 114.9
     - 215.3
   * - fs_cold
     - 1282
     - 1228
     - 1227
     - 91.0
     - 89.8
     - 185.4
   * - fs_hot
     - 992
     - 958
     - 958
     - 120.4
     - 120.3
     - 215.2

The readings at -0.2 V differ from those at +0.2 V by less than 0.1 MHz. The clock generator was
sized at tt only, so the fall time runs from 79 ps at ff_cold to 138 ps at ss_hot and the skew from
137 to 294 ps. The sizer must use these figures rather than the design file's 100 and 200 ps at the
other corners.

The twotone, noise and pedestal figures come from ``signoff sim signoff/sampler.toml twotone``,
``... noise`` and ``... pedestal --samples 0`` on the design point. The pedestal row's 40 mismatch
samples follow in their own table. These pedestal figures were read at zero input only, with the
bottom plates read out at vrefn = 0.2 V, before the bench read three levels.

.. list-table:: Twotone (N = 32), noise and pedestal benches
   :header-rows: 1

   * - corner
     - im3_dbc
     - vn_uvrms
     - vn_error_uvrms
     - vn_track_uvrms
     - ped_mv
     - cm_step_mv
   * - tt
     - -84.59
     - 57.34
     - 1.09
     - 60.45
     - -0.209
     - -13.96
   * - ss_hot
     - -73.19
     - 59.63
     - 1.46
     - 63.10
     - -0.204
     - -10.22
   * - ss_cold
     - -70.65
     - 45.63
     - 1.02
     - 48.16
     - -0.189
     - -9.48
   * - ff_cold
     - -90.09
     - 55.62
     - 0.85
     - 58.44
     - -0.209
     - -18.65
   * - sf_cold
     - -86.59
     - 50.49
     - 0.89
     - 53.01
     - -0.156
     - -13.57
   * - sf_hot
     - -86.23
     - 66.35
     - 1.32
     - 69.87
     - -0.169
     - -14.67
   * - fs_cold
     - -82.93
     - 50.18
     - 0.92
     - 52.95
     - -0.244
     - -13.37
   * - fs_hot
     - -83.01
     - 65.80
     - 1.36
     - 69.60
     - -0.265
     - -14.41

IM3 lies 20 dB or more under the -50 dBc row at every corner. It comes closest at ss_cold, -70.65
dBc, where the higher product 2 f2 - f1 is the worse. The noise is 66.35 uVrms at most, at sf_hot,
against the 120 uVrms row. signoff seeds every corner's run with 1, so the eight records share one
draw of the sources. With this draw each reads 4.8 to 5.5 % under the .noise integral, two to three
times its statistical error, and the shared draw is why the deficit hardly varies between corners.
At tt, ``.venv/bin/python tools/noise_runs.py seeds`` runs the bench with seeds 1 to 4 and reads
57.34, 60.01, 60.13 and 61.14 uVrms against the integral's 60.45. The gain is 0.983 to 0.988.

The pedestal is about -0.2 mV at every corner. It comes from the cross switch, whose drain is on
topp and source on topn. A scratch copy of the netlist with these two terminals swapped read +0.209
mV at tt on the pedestal bench. The switches' charge lowers the top plates' common mode by 9.5 to
18.7 mV.

.. list-table:: Pedestal over 40 mismatch samples at tt
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - ped_mv
     - -0.2082
     - 0.0046
     - -0.2220
     - -0.1944
   * - cm_step_mv
     - -13.963
     - 0.015
     - -14.008
     - -13.919

The figures come from ``signoff sim signoff/sampler.toml pedestal --corner tt --samples 40``. The
sigma is that of the 40 samples with one degree of freedom taken, as signoff computes it. The row
holds mean minus and plus 3 sigma within -2 and 2 mV.

Sizes
-----

The plan's starting sizes, a 40/0.15 um input switch per side and a 10/0.15 um cross switch, read a
bw_mhz of 422 MHz at ss_hot and 489 MHz at ss_cold with the contact resistance on both terminals,
under the 500 MHz row. The same bench on the design with the input switch at 60 um and the cross
switch at 20 um read 611 and 705 MHz, and on 80 um and 30 um read 822 and 942 MHz. These runs put
each trial design's netlist, drawn by roavol.clock, under the corner headers of roavol.phase_step
with the track bench. On the 40 um design they read the same 422.04 MHz at ss_hot as ``signoff sim
signoff/sampler.toml track``. We took 60 um and 20 um as the design point until the sizer chooses,
and sized the clock generator again for them.

Checks of the benches
---------------------

.. list-table::
   :header-rows: 1

   * - check
     - run
     - result
   * - maximum step
     - ``signoff sim signoff/sampler.toml tone --corner ss_cold --at maxstep=5p,10p``, and at ff_cold
       with 2p and 10p
     - ss_cold moves by 0.004 dB. ff_cold moves by 0.74 dB, from 85.51 to 84.77 dB, 35 dB above the
       row.
   * - tracking time
     - ``--at track=4n,6n`` at ss_cold, and ``--at track=4n,12n`` at ss_cold with the quarter-width
       switches
     - no change over 0.01 dB in either
   * - readout time
     - ``--at readout=2n,4n`` at ss_cold
     - 0.004 dB
   * - short form against N = 64
     - ``.venv/bin/python tools/tone_runs.py long`` at tt, N = 16 on bin 3 against N = 64 on bin 11
     - 75.17 against 75.26 dB
   * - bandwidth against 1/(2 pi R C)
     - test_benches.py, at tt, with R from the ron bench scaled by width and C from the unitcap bench
     - within 10 % at the common mode
   * - figures of the post scripts
     - test_tone.py and test_track.py, on a memoryless polynomial with known HD2 and HD3, synthetic
       edges and three bandwidths in every order
     - pass
   * - threshold of the narrowest input switch
     - test_tone.py, an .op at ss_cold of 0.42 and 10 um devices with the channel at 0.6 V
     - the 0.42 um switch turns off at a gate level 105 mV higher, which shortens its edge gap by
       about 8 ps at a 100 ps fall
   * - twotone short form against N = 64
     - ``.venv/bin/python tools/tone_runs.py twotone`` at tt, N = 32 on bins 4 and 5 against N = 64 on
       bins 1 and 9
     - -84.59 against -84.18 dBc, within 0.41 dB
   * - twotone maximum step
     - ``signoff sim signoff/sampler.toml twotone --corner tt --at maximum_step=5p,10p``
     - -84.70 against -84.59 dBc
   * - twotone post script and bin plan
     - test_twotone.py, on a memoryless cubic with known IM3, records with either product the larger,
       the plans (3,5) and (3,4) at N = 16, (4,5) at N = 32 and (1,9) at N = 64
     - pass, the two N = 16 plans fail as they must
   * - noise with linear switches
     - test_noise.py at tt, every input, Vcm and cross switch made a resistor of 600 ohm um over its
       width in series with a noiseless conductance that the gate opens, with a 100 ns record
     - 63.07 uVrms and an integral of 64.60 uVrms against sqrt(2 kT / C) times the gain of 1.000,
       65.25 uVrms, with C from the units at 2 fF/um2, so within the test's 10 %
   * - noise reading against the .noise integral
     - vn_uvrms beside vn_track_uvrms at the eight corners, and three more seeds at tt
     - see the table of the twotone, noise and pedestal benches
   * - noise post script
     - test_noise.py, on first-order gaussian records whose rms and error are known by hand, gains
       just past 0.5 and 1.001, garbled and short records
     - pass
   * - pedestal against a known charge
     - test_pedestal.py at tt, a charge of 20 fC and of -20 fC put on topp after hold has risen
     - the reading at each of the three levels moves by Q / (C + Cp) with Cp within 5 % of C

The linear-switch floor of the plan was run for the single switch of the fall-time study, not for
the whole sampler. The step and tracking checks above stand in for it here.

Design review R1, clock order
-----------------------------

tests/faults/clock_order.patch makes the early driver drive the input switches and the late driver
the Vcm and cross switches. The table compares the patched design, built with ``make sampler-views``
in a copy of the project and run with ``signoff sim signoff/sampler.toml tone``, with the clean run.

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_db clean
     - sfdr_db reversed
     - hd2_side_db clean
     - hd2_side_db reversed
     - edge_gap_ps clean
     - edge_gap_ps reversed
   * - tt
     - 75.17
     - 67.88
     - -60.96
     - -52.07
     - 182.3
     - -167.2
   * - ss_hot
     - 61.55
     - 59.15
     - -50.44
     - -45.51
     - 265.1
     - -264.8
   * - ss_cold
     - 58.92
     - 56.92
     - -50.13
     - -45.82
     - 259.1
     - -280.1

The reversed order costs 2 to 7 dB of SFDR and 4 to 9 dB of single-sided HD2, but SFDR stays above
the 50 dB row at every corner, least 56.92 dB at ss_cold. The fault clock_order_distortion is
therefore a listed miss. The edge gap turns negative at every corner, from -100.6 ps at ff_cold to
-280.1 ps at ss_cold, and the gain stays within 0.1 dB of the clean run, so the sample is kept.

The same patch leaves the differential pedestal within its row. The table puts the patched copy's
``signoff sim signoff/sampler.toml pedestal --corner tt --samples 0`` and ``... --samples 40`` beside
the clean runs.

.. list-table:: Pedestal at tt with the clock order reversed
   :header-rows: 1

   * - figure
     - clean
     - reversed
   * - ped_mv, nominal
     - -0.209
     - -0.123
   * - ped_mv over 40 samples, mean and sigma
     - -0.2082 and 0.0046
     - -0.1169 and 0.0264
   * - ped_mv, mean - 3 sigma and mean + 3 sigma
     - -0.2220 and -0.1944
     - -0.1961 and -0.0377
   * - cm_step_mv, nominal
     - -13.96
     - 7.68
   * - cm_step_mv over 40 samples, mean and sigma
     - -13.963 and 0.015
     - 7.675 and 0.168

With the Vcm switch opening last, the common-mode step turns from -14.0 to +7.7 mV. The differential
pedestal stays near zero by symmetry, and its spread over mismatch grows six times but stays two
orders of magnitude inside the 2 mV bound. The fault clock_order_pedestal, which fails
spec:pedestal/schematic, is therefore a listed miss, as design review R1 foresaw.

The plan expects the reversed order to leave about 3 mV a side at full-scale input, so the bench
now reads three levels. The next table holds the "c" extraction at tt, the clean design from
``signoff sim signoff/sampler.toml pedestal`` and the reversed order from ``signoff sim
signoff/sampler.toml pedestal --corner tt`` in a copy with tests/faults/clock_order.patch applied
and ``make sampler-views layouts`` run. The row figure is the mean less and plus 3 sigma of ped_mv
over the 40 samples.

.. list-table:: Pedestal at three input levels, tt, "c" extraction
   :header-rows: 1

   * - figure
     - clean
     - reversed
   * - ped_fs_minus_mv
     - -1.456
     - -1.565
   * - ped_zero_mv
     - -0.988
     - -0.999
   * - ped_fs_plus_mv
     - -0.516
     - -0.453
   * - ped_mv over 40 samples, mean - 3 sigma and mean + 3 sigma
     - -1.478 and -1.429
     - -1.719 and -1.396
   * - cm_step_mv
     - -20.11
     - -11.24

The reversed order moves the full-scale readings by 0.11 mV at most, far from the plan's 3 mV, and
the row passes, so clock_order_pedestal stays a listed miss. We expect that most of the input
switches' channel charge leaves through the input, since their gate falls over about 100 ps and the
source has about 32 ohm, but no separate run has isolated it. The clean
design's readings fall by 0.47 mV from the negative to the zero level and again to the positive
level, so the level-dependent part is nearly odd in the input and acts as a gain error of about
0.12 %. On the schematic the same bench reads -1.009, 0.007 and 1.026 mV at tt
(``signoff sim signoff/sampler.toml pedestal --corner tt --samples 0 --schematic``). The pedestal
row holds at every corner, the farthest reading -1.554 mV at ff_cold.

Noise at capacitance low and 125 C
----------------------------------

No locked corner has the kit's low capacitance at 125 C, where kT/C is largest. ``.venv/bin/python
tools/noise_runs.py cap_low`` runs the noise bench there once, outside CI, with the tt devices at
1.8 V, the low resistor and capacitor corners and seed 1.

.. list-table::
   :header-rows: 1

   * - vn_uvrms
     - vn_error_uvrms
     - vn_track_uvrms
     - charge_gain
   * - 73.01
     - 1.35
     - 77.22
     - 0.9814

The larger of the two readings, the .noise integral at 77.2 uVrms, lies 43 uVrms under the 120 uVrms
row. The record reads 5.5 % under the integral with seed 1, as at the locked corners.

Design review R2, quarter-width input switches
----------------------------------------------

tests/faults/input_switch_quarter.patch sets the input switches' total to 15 um, so each group is a
quarter of its width or 0.42 um. The figures come from the same commands in a patched copy.

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_db
     - bw_mhz
   * - tt
     - 63.61
     - 492
   * - ss_hot
     - 49.84
     - 240
   * - ss_cold
     - 46.22
     - 265
   * - ff_cold
     - 75.86
     - 836
   * - sf_cold
     - 66.17
     - 578
   * - sf_hot
     - 65.79
     - 458
   * - fs_cold
     - 60.66
     - 512
   * - fs_hot
     - 61.31
     - 408

SFDR falls under 50 dB at ss_hot and ss_cold and the bandwidth under 500 MHz at six corners, so
both entries catch the fault.

Design review R5, fall time at a fixed skew
-------------------------------------------

``.venv/bin/python tools/tone_runs.py skew`` sets the design file's fall time to 100, 200, 400, 800,
1600 and 3200 ps with the skew held at 200 ps, sizes the clock generator again at tt for each, and
runs the tone and clock benches at ss_hot and ss_cold. The sizing stops within 3 % of both targets.
The 1600 ps point has falls of 1593 and 1576 ps and a skew of 196 ps at tt, where its edge gap is
already -48 ps.

.. list-table:: Fall-time sweep with a 200 ps skew at tt
   :header-rows: 1

   * - fall at tt (ps)
     - early and late driver W/L (um)
     - delay L (um)
     - corner
     - fall of gate_input (ps)
     - skew (ps)
     - edge_gap_ps
     - sfdr_db
     - hd2_side_db
   * - 100
     - 2.965/0.15 and 5.72/0.15
     - 0.325
     - ss_hot
     - 138
     - 294
     - 266
     - 61.55
     - -50.44
   * - 100
     - 2.965/0.15 and 5.72/0.15
     - 0.325
     - ss_cold
     - 106
     - 288
     - 261
     - 58.92
     - -50.13
   * - 200
     - 1.345/0.15 and 2.475/0.15
     - 0.38
     - ss_hot
     - 283
     - 281
     - 228
     - 61.75
     - -50.56
   * - 200
     - 1.345/0.15 and 2.475/0.15
     - 0.38
     - ss_cold
     - 210
     - 281
     - 233
     - 59.09
     - -50.23
   * - 400
     - 0.665/0.15 and 1.22/0.15
     - 0.395
     - ss_hot
     - 579
     - 270
     - 168
     - 62.18
     - -50.84
   * - 400
     - 0.665/0.15 and 1.22/0.15
     - 0.395
     - ss_cold
     - 427
     - 295
     - 205
     - 59.43
     - -50.43
   * - 800
     - 0.42/0.285 and 0.645/0.15
     - 0.43
     - ss_hot
     - 1189
     - 226
     - 30
     - 57.43
     - -49.77
   * - 800
     - 0.42/0.285 and 0.645/0.15
     - 0.43
     - ss_cold
     - 874
     - 319
     - 131
     - 59.90
     - -50.77
   * - 1600
     - 0.42/0.68 and 0.42/0.26
     - 0.58
     - ss_hot
     - 2458
     - 149
     - -245
     - 46.09
     - -42.94
   * - 1600
     - 0.42/0.68 and 0.42/0.26
     - 0.58
     - ss_cold
     - 1624
     - 444
     - 69
     - 57.69
     - -50.50
   * - 3200
     - 0.42/1.48 and 0.42/0.7
     - 0.645
     - ss_hot
     - 5634
     - 52
     - -962
     - 35.86
     - -32.00
   * - 3200
     - 0.42/1.48 and 0.42/0.7
     - 0.645
     - ss_cold
     - 3125
     - 313
     - -339
     - 42.65
     - -41.52

The turn-off levels of the two switches differ by about 0.23 V, so the time that the skew must cover
grows with the fall. At ss_hot the weakened drivers also fall more slowly than at tt, 2.5 ns for the
1600 ps point, and their skew shrinks to 149 ps. The edge gap at ss_hot is 30 ps at the 800 ps point
and -245 ps at the 1600 ps point, where SFDR drops from 57.4 to 46.1 dB and under the row. At 3200 ps
the gap is negative at both corners. With a 200 ps skew the fall time must therefore stay under
about 800 ps at tt, and the sizer must choose the skew with the fall time at the slowest corner, as
design review R5 asks. Up to 400 ps the SFDR does not fall at either corner.

Sign-off
--------

``signoff run signoff/sampler.toml`` holds the sfdr, sfdr_stretch, im3, bandwidth and noise rows on
the schematic (the items ROW/schematic) at all eight corners, and the pedestal row over its 40
mismatch samples at tt. The locked pedestal row runs only those samples, so the configuration adds a
row pedestal_corners that holds the same bounds at every corner, one run each without mismatch. The rows
themselves stay open in signoff/pending until the layout exists. A goal can only bound the figures
of rows, so the configuration adds a stretch row edge_gap that carries the least edge_gap_ps over
the corners, and a [[goal]] holds that figure above zero. A corner whose tone run fails to print it
also fails the sfdr row.

.. list-table:: Faults of this part, on the plan's design
   :header-rows: 1

   * - fault
     - patch
     - fails
     - outcome
   * - input_switch_quarter_sfdr
     - input_switch_quarter.patch
     - spec:sfdr/schematic
     - caught at ss_hot and ss_cold
   * - input_switch_quarter_bandwidth
     - input_switch_quarter.patch
     - spec:bandwidth/schematic
     - caught at six corners
   * - clock_order_distortion
     - clock_order.patch
     - spec:sfdr/schematic
     - listed miss, 56.92 dB at ss_cold
   * - clock_order_pedestal
     - clock_order.patch
     - spec:pedestal/schematic
     - listed miss, mean + 3 sigma -0.038 mV
   * - clock_order_edge
     - clock_order.patch
     - the project's edge-order test
     - caught at tt

signoff's faults check cannot name goals as the check that catches a fault, so clock_order_edge runs
test_clock.py's edge-order test of the clock bench at tt on the patched copy. signoff/pending keeps a
row starting with 'tool:' for it.

Time in CI
----------

``env HOME= CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit cea4f24, with the
sampler judged on its "c" extraction, took 2325 s in all. The bench times are the spans of each
bench's run folders, in which signoff runs two corners side by side, and the fault times the spans
of each fault's folder, two faults side by side.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - budget of the plan (s)
   * - venv and build
     - 50
     - 300
   * - make test
     - 422
     - 300
   * - signoff drc, lvs, pex and the rest
     - 33
     - 600
   * - signoff spec
     - 1308
     - 1200
   * - of which tone, twotone, track
     - 205, 353, 21
     - 
   * - of which noise
     - 603
     - 
   * - of which pedestal with its 40 mismatch samples
     - 164
     - 
   * - of which setup
     - 34
     - 
   * - signoff faults
     - 543
     - 900
   * - of which clock_order_distortion and input_switch_quarter_sfdr, the tone bench at eight
       corners
     - 315, 310
     - 
   * - of which clock_order_pedestal, the pedestal's 40 samples
     - 204
     - 
   * - of which input_switch_quarter_bandwidth, cut_spacing, open_bottom_plate and
       open_bottom_plate_sampler
     - 35, 26, 13, 10
     - 
   * - total
     - 2325
     - 3300

make test and signoff spec run over their budgets by 122 s and 108 s, and the whole run stays
within the plan's 3300 s and the 60 minutes of CI. make test runs its ngspice cases one after
another on one core.

