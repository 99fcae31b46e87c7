Layout of the sampler
=====================

Design
------

The whole differential bottom-plate sampler is one cell, ``sampler``, drawn by ``layout/sampler.tcl``
in Magic. Magic's generator draws each kind of transistor once, with its own tap ring.
``roavol.floorplan`` places the transistors of ``roavol.sampler`` and the two CDAC arrays of
``layout/cdac.tcl``, and writes the wiring as a Tcl drawing that the script paints. Every size comes
from the design file. The block measures 210.38 by 139.38 um.

.. image:: sampler_floorplan.png

The two arrays are mirror images about a horizontal axis, p above and n below. Their bottom-plate buses
face west and their top-plate collectors face east. West of each array stand three rows: the input
switches with the bit drivers, the bit logic's nfets and the bit logic's pfets. The switch row sits
next to the clock band, so that its bottom-plate tracks lie within the span of the buses. Between the
arrays one row holds the clock generator and the hold logic, each gate's nfets beside its pfets. The
east end of that row holds the Vcm switches and the cross switch next to the collectors, and the
early edge's two inverters beyond them. One closed p+ ring on vss encloses the block.

Wiring
~~~~~~

Each transistor's terminals leave upward on met2 stubs to met3 tracks in the channel above its row.
Nets that overlap in a channel take separate tracks, and nets that do not may share one. A net that
reaches several channels joins them with a met4 riser. The bottom-plate tracks run east on met4 over
the buses and drop onto their own bus. The tap rings of neighbouring transistors overlap into one
ring a group, strapped once to its supply. The pfets of a group share one n-well. A met4 stair of
vias ties vss's riser to the guard ring.

The charge nets inp, inn, topp and topn carry the array's current, so their strips are drawn for
low resistance. Each strip has a via1 column under a met2 strap, its stub is as wide as the
neighbouring stubs allow, and a via2 column crosses the track. The inputs and topn take the lowest
track of their channel and reach their strips on met3 fingers. The cross switch's topp stubs merge
into one met2 plate. The top-plate straps cover each collector's whole length and go on over their
tracks to the switches, with via3 all along.

.. list-table:: Widths of the wiring
   :header-rows: 1

   * - wire
     - layer
     - width (um)
   * - stub
     - met2
     - 0.26
   * - charge-net strap and stub
     - met2
     - up to 0.34
   * - charge-net finger
     - met3
     - 0.50
   * - track
     - met3
     - 0.40
   * - vrefp, vrefn track
     - met3
     - 0.80
   * - topp, topn track
     - met3
     - 1.00
   * - inp, inn track
     - met3
     - 2.00
   * - riser
     - met4
     - 0.40
   * - top-plate strap east of the collector
     - met4
     - 3.00

Ports
~~~~~

Every port of the schematic is labelled on metal in the top cell.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - where
   * - inp, inn, vcm, vrefp, vrefn, clk, dp[7:0], dn[7:0], vdd
     - met3
     - the west end of the port's first track
   * - topp, topn
     - met4
     - the middle of each array's collector
   * - vss
     - met1
     - the north side of the guard ring

The inner nets that the benches probe, gate_vcm, gate_input, hold and the eighteen bottom plates, are
named on their tracks as well.

Sizing on the layout
--------------------

Sizes on the drawn grid
~~~~~~~~~~~~~~~~~~~~~~~

Magic's generator centres each transistor on its origin, so a width or a length of an odd number of
5 nm steps is drawn 5 nm longer. LVS refused the 0.185 um delay stages (drawn 0.19 um) and the
0.425 um input switches (drawn 0.43 um), so transistor sizes step by 10 nm.

Wiring of the logic
~~~~~~~~~~~~~~~~~~~

The first extraction put 10 to 15 fF of wiring on each small logic net, 93 fF on gate_input and
200 fF on the hold line. The clock and hold logic then ran two to three times slower than on the
schematic. In a tone run at ss_cold on that layout the bottom plates reached vrefn 2.45 ns after
clk fell, past the conversion's 2 ns set-up. The logic was therefore sized on the layout's wiring.

``python -m roavol.wiring build/extracted/sampler.spice design/sampler.json --write
design/wiring.json`` reads each inner net's capacitance from the "c" extraction, a coupling
capacitor counted on both its nets, and writes the table. ``roavol.clock`` adds each figure as one
capacitor to vss on the schematic's netlist before it sizes the drivers. The layout, the table and
the clock sizing were taken round until the table moved by under 1 %. A test fails when the
committed table lies more than 5 % from the built layout's extraction.

.. list-table:: Multiples of the logic's size (n 0.42 um, p 0.84 um)
   :header-rows: 1

   * - gate
     - multiple
   * - delay stages
     - 8, with only the first stage's length tuned, so that one 10 nm step moves the skew by about
       3.5 ps
   * - inverters that start the hold
     - 6
   * - hold NOR
     - 16, its three series p devices three times wider again
   * - hold line inverter
     - 32
   * - bit NOR p devices
     - 4, so that each of the two series p devices is 6.72 um
   * - pre-drivers
     - half of their driver

Each bottom plate carries 35 to 120 fF of the array's wiring besides its units, so no bit driver
is narrower than 4 um. A driver to vrefp has its source at 0.6 V, where the body effect leaves it
about a third of the overdrive of a driver to vrefn, so it is three times the width of its driver
to vrefn. The clock sizing then chose an early driver of 3.25 um, a late driver of 6.68 um and a
first delay stage of 0.19 um length, at falls of 117.3 and 118.0 ps and a skew of 82.6 ps at tt on
the annotated schematic.

The design file's input switch was widened from the sizer's 27.15 um to 35 um. The extracted
layout read a bandwidth of 449.9 MHz at ss_hot against the row's 500 MHz, because the sizer's
bandwidth model leaves out the bottom plates' wiring. 33 um read 515.7 MHz and 38 um 568.4 MHz in one track run
each at ss_hot, on the layout before the drivers to vrefp were widened.

Set-up
~~~~~~

``benches/setup.sp`` drives the first code of a conversion, dp = 1000 0000 and dn = 0111 1111, and
reads the time from clk's falling midpoint until topp minus topn stays within 0.5 mV of its final
value. The band is a sixth of one step of the 0.8 V differential range. It runs twice, with inp at
the top of the swing and inn at the bottom and then swapped, and prints the later time. The row
setup holds it under the plan's 2 ns at every corner. With every driver to vrefp as wide as its
driver to vrefn the bench read 2469 ps at ss_hot on the annotated schematic, and the triple width
brought it to 1801 ps.

On the "rc" extraction the set-up is slower, because that netlist holds the resistance of the
drivers' contacts and of the wiring, which "c" leaves out. It reads 2145 ps at ss_hot
and 2130 ps at ss_cold, against 1747 and 1743 ps in "c". Three changes were each run in "rc" at
ss_hot on a copy of the layout.

.. list-table:: Set-up in "rc" at ss_hot
   :header-rows: 1

   * - change
     - "c" (ps)
     - "rc" (ps)
   * - drivers to vrefp three times wider, as committed
     - 1747
     - 2145
   * - bit drivers of 30 um in all rather than 20 um
     - not run
     - 2130
   * - gates that start the hold 12 times, hold NOR 24 times, hold line inverter 48 times
     - 1663
     - 2086

None brings "rc" under 2 ns, and the gain is small beside the added area, so the committed sizes
stay. The miss is held in the pending list.

Extraction modes
----------------

.. list-table:: Parasitics of each cell in signoff/sampler.toml
   :header-rows: 1

   * - cell
     - parasitics
     - extraction on two cores (s)
     - reason
   * - input_switch_msb, vcm_switch, cross_switch
     - "rc"
     - within the 7 to 10 s of pex for all six cells in CI
     - contact and wiring resistance of the characterised switches
   * - unitcap, cdac
     - "c"
     - within the same 7 s
     - no MOS in the cell
   * - sampler
     - "c"
     - 5.4 ("rc": 21.3)
     - one tone run at ss_cold takes 47.7 s in "c" and over 30 minutes in "rc" (A2)

The sampler's benches keep one lumped resistor a side for each of the input trunk's budget
(5 ohm), the top-plate path's budget (5 ohm) and the switches' contact resistance (22.35 ohm, of
which 14.0 ohm is the input switches' two terminals and 8.35 ohm half of the top-plate branch).
signoff extracts a cell in one mode, so the switches cannot carry "rc" inside a sampler that keeps
"c", and the pending list holds this as a fault of the tool. Runs A1 and A3 compare the lumped
resistors with the "rc" extraction.

Figures
-------

Every figure below was taken on the layout of this document's commit.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 40 52

   * - run
     - command
     - result
   * - L1
     - ``signoff run signoff/sampler.toml``
     - drc passes on the kit's KLayout deck and Magic's full rules, lvs and pex pass,
       ``sampler.area_um2`` = 29322
   * - L2
     - ``$PYTHON_EXE tools/guard_ring.py build/gds/sampler.gds --cell sampler`` and
       ``$PYTHON_EXE tools/centroid.py build/gds/sampler.gds --cell cdac``
     - both pass, a 1.000 um ring around 1053 devices with 2034 licon and 1930 mcon cuts
   * - A1
     - ``signoff extract signoff/sampler.toml sampler -D sampler_parasitics=rc --to
       build/extracted_rc``, then ``.venv/bin/python -m roavol.paths
       build/extracted_rc/sampler.spice design/sampler.json``
     - trunk 3.09 ohm a side (4.44 ohm at res_high and 125 C) within its 5 ohm budget, top-plate
       path 6.29 and 6.81 ohm (9.81 ohm) over its 5 ohm budget. The farthest input switch's piece
       reads 243 ohm on its own.
   * - A2
     - the two extractions of A1 in "c" and "rc" and ``signoff sim signoff/sampler.toml tone
       --corner ss_cold`` in each, under ``taskset -c 6,7``
     - extraction 5.4 s in "c" and 21.3 s in "rc" with 21573 resistors. One tone run at ss_cold took
       47.7 s in "c". In "rc" it had not finished when signoff stopped it at its 30 minute time-out,
       after 1814 s on one core, on the layout before the drivers to vrefp were widened.
   * - A3
     - the track bench at ss_hot, ``signoff sim`` with the sampler in "c" and its lumped resistors,
       and on the "rc" extraction without them, once as extracted and once with every resistor
       scaled by 1.44 for res_high and 125 C
     - 527.0 MHz in "c" with the lumped resistors, 572.5 MHz in "rc" and 531.7 MHz in scaled "rc".
       The schematic reads 637.9 MHz.
   * - A5
     - the fault clock_order_distortion of ``signoff run``, which runs the tone bench on the
       extracted netlist of the patched layout
     - edge_gap_ps from -220.3 at ss_cold to -109.5 at ff_cold, every run complete
   * - A6
     - ``signoff sim`` of the tone bench at tt, as committed and with ``.ic v(topp)=0.4
       v(topn)=0.4`` added
     - 71.0024 dB in both
   * - A8
     - the "rc" netlist of A1, resistor ends counted by net
     - the dummies' plates are tied to vss inside each array, and vss holds 21234 of the 43146
       resistor ends, the top plates 8692
   * - B5
     - ``.venv/bin/python tools/floor_run.py``
     - floor 122.51 dB against 73.32 dB for the transistors at tt on the schematic, 49.20 dB apart,
       so the figure is not flagged
   * - W1
     - the hold chain's crossings at ss_cold with clk falling at 1 ns, on the annotated schematic
       and on the "c" extraction
     - gate_vcm 1.231 and 1.231 ns, gate_input 1.349 and 1.344 ns, hold 1.746 and 1.722 ns,
       hold_bar 1.875 and 1.841 ns, the b7 line to vrefn 2.086 and 2.042 ns
   * - W2
     - the clock bench on the "c" extraction at tt and ss_cold
     - falls 111.3 and 110.5 ps and skew 77.8 ps at tt, falls 123.5 and 122.0 ps and skew
       113.1 ps at ss_cold, against 117.3, 118.0 and 82.6 ps at tt on the annotated schematic

In A1 the top-plate path runs from the top plates to the diffusion of the Vcm and cross switches, so
it holds their drain contacts. The design file's contact law gives 8.7 ohm for the cross switch's
topp terminal alone, and it is already in the benches' contact resistor. A3 shows that the lumped
set reads a lower bandwidth than the "rc" extraction at res_high and 125 C.

In W1 the annotated schematic follows the extraction within 45 ps up to the bit drivers' lines. It
reads the bottom plates' settling later than the extraction, because it puts their coupling to the
top plates on vss.

Specification after extraction
------------------------------

Each row at the eight corners, on the schematic of ``signoff run CONFIG --only spec``, where CONFIG
is signoff/sampler.toml with the sampler's layout left out, and on the "c" extraction of ``signoff
run signoff/sampler.toml``. The locked pedestal row's mean less and plus 3 sigma over its 40 samples
at tt read -0.317 and -0.269 mV on the schematic and -1.208 and -1.175 mV after extraction. The
pedestal figures of this section were read at zero input, before the pedestal bench read three
input levels. At three levels the row reads -1.478 and -1.429 mV after extraction, and
pedestal_corners -1.554 mV at worst, at ff_cold (``signoff sim signoff/sampler.toml pedestal``).

.. list-table:: Rows at the eight corners, schematic / extraction
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - SFDR (dB)
     - 73.32 / 71.00
     - 59.69 / 57.28
     - 56.64 / 54.15
     - 83.46 / 83.57
     - 75.51 / 73.59
     - 75.10 / 73.11
     - 70.87 / 68.29
     - 71.29 / 68.62
   * - IM3 (dBc)
     - -82.78 / -82.57
     - -71.67 / -69.50
     - -68.79 / -66.52
     - -87.89 / -92.19
     - -83.87 / -84.75
     - -84.48 / -84.65
     - -80.40 / -79.98
     - -81.75 / -80.45
   * - bandwidth (MHz)
     - 1244.0 / 1006.0
     - 637.9 / 527.0
     - 724.4 / 596.4
     - 2172.1 / 1678.7
     - 1453.5 / 1181.8
     - 1162.4 / 940.0
     - 1306.8 / 1055.8
     - 1044.2 / 838.9
   * - noise (uVrms)
     - 68.60 / 55.83
     - 70.95 / 60.04
     - 54.27 / 45.79
     - 66.05 / 51.10
     - 60.69 / 49.08
     - 79.65 / 64.84
     - 59.90 / 48.73
     - 78.48 / 64.23
   * - pedestal, no mismatch (mV)
     - -0.293 / -1.192
     - -0.283 / -1.015
     - -0.261 / -1.010
     - -0.300 / -1.364
     - -0.217 / -1.104
     - -0.237 / -1.115
     - -0.342 / -1.256
     - -0.374 / -1.273
   * - set-up (ps)
     - 760 / 1075
     - 995 / 1747
     - 1052 / 1743
     - 540 / 714
     - 758 / 1014
     - 802 / 1170
     - 707 / 982
     - 774 / 1221
   * - edge gap (ps)
     - 47.0 / 60.3
     - 60.9 / 78.4
     - 67.0 / 87.5
     - 35.7 / 44.4
     - 49.8 / 64.6
     - 47.8 / 61.4
     - 45.0 / 57.2
     - 46.1 / 58.2

The extraction lowers SFDR by 1.9 to 2.7 dB at every corner but ff_cold and bandwidth by 17 to
23 %, and it adds 0.7 to 1.1 mV of differential pedestal. gate_vcm couples 4.34 fF to topp and
3.28 fF to topn, and that difference, swung by about 1 V onto the 1.3 pF of one side, gives about
0.8 mV of it. Noise falls by 15 to 23 %, which the units' fringe capacitance, about a fifth of each
bit's capacitance in the extraction, explains only in part.

Faults
------

open_bottom_plate_sampler leaves out the via that drops the track of bottom_n_b3 onto its bus, and
lvs of the sampler catches it. The quarter-width input switch fails sfdr at ss_cold (42.44 dB) and
bandwidth at every corner but one (176.2 MHz at ss_hot). The reversed clock order feeds the delay
stages to the Vcm switches' pre-driver, so each driver keeps its own load. The project's edge-order
test catches it on the schematic, and on the extraction the tone bench reads an edge gap of
-220.3 ps at ss_cold. SFDR stays at 54.22 dB at ss_cold against 54.15 dB for the clean design, and
the pedestal row passes. This is the symmetry of design review R1, and both entries stay listed as
misses.

State of the sign-off
---------------------

The sampler passes drc, lvs and pex, and every row of the specification holds at the eight corners
on its extraction. The area is 29322 um2 against the stretch row's 20000 um2, and SFDR misses the
60 dB stretch at ss_cold and ss_hot. The top-plate path is over its budget in "rc", where most of
it is the switches' contacts (A1, A3). The set-up row holds in "c" but reads 2145 ps at ss_hot in
"rc", which the pending list holds.
