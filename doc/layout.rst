Layout of the sampler
=====================

Design
------

The whole differential bottom-plate sampler is one cell, ``sampler``, drawn by ``layout/sampler.tcl``
in Magic. Magic's generator draws each kind of transistor once, with its own tap ring.
``roavol.floorplan`` places the transistors of ``roavol.sampler`` and the two CDAC arrays of
``layout/cdac.tcl``, and writes the wiring as a Tcl drawing that the script paints. Every size comes
from the design file.

.. image:: sampler_floorplan.png

The two arrays are mirror images about a horizontal axis, p above and n below. Their bottom-plate buses
face west and their top-plate collectors face east. West of each array stand three rows: the input
switches with the bit drivers, the bit logic's nfets and the bit logic's pfets. The switch row sits
next to the clock band, so that its bottom-plate tracks lie within the span of the buses. Between the
arrays one row holds the clock generator and the hold logic, each gate's nfets beside its pfets. The
early edge's two inverters stand at the east end of that row beside the Vcm switches and the cross
switch, which face the collectors. One closed p+ ring on vss encloses the block.

Wiring
~~~~~~

Each transistor's terminals leave upward on met2 stubs to met3 tracks in the channel above its row.
Nets that overlap in a channel take separate tracks, and nets that do not may share one. A net that
reaches several channels joins them with a met4 riser. The bottom-plate tracks run east on met4 over
the buses and drop onto their own bus, and met4 straps join the top-plate tracks to the collectors.
The tap rings of neighbouring transistors overlap into one ring a group, strapped once to its supply.
The pfets of a group share one n-well. A met4 stair of vias ties vss's riser to the guard ring.

.. list-table:: Widths of the wiring
   :header-rows: 1

   * - wire
     - layer
     - width (um)
   * - stub
     - met2
     - 0.26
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
   * - collector strap
     - met4
     - 1.00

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

Sizes on the drawn grid
~~~~~~~~~~~~~~~~~~~~~~~

Magic's generator centres each transistor on its origin, so a width or a length of an odd number of
5 nm steps is drawn 5 nm longer. LVS then refused the 0.185 um delay stages (drawn 0.19 um) and the
0.425 um input switches (drawn 0.43 um). Transistor sizes now step by 10 nm, the delay length became
0.18 um, and the clock sizing was run again on that grid.

The first extraction showed that the wiring more than doubles the load of the clock generator's small
nodes. The pre-drivers are therefore half of their drivers rather than a quarter, the delay stages
twice the logic's size, the inverters that start the hold twice, the hold NOR four times, the hold
line's inverter six times and the bit logic's series pfets twice. ``python -m
roavol.clock design/sampler.json --write`` then sized the drivers again to 1.37 and 2.15 um and the
delay length to 0.20 um (fall 113.8 and 114.0 ps, skew 85.5 ps at tt on the schematic). With the
stronger gates of the hold and the bit logic, the same command kept these sizes, at falls of 117.8
and 116.6 ps and a skew of 84.7 ps, within its 3 % tolerance. On the schematic the worst figures
of ``signoff run signoff/sampler.toml`` moved little: SFDR 54.58 dB at
ss_cold (54.70 dB before), IM3 -66.08 dBc (-66.29), bandwidth 554.0 MHz (553.9) and noise
81.27 uVrms (81.26). The documents of the sampler and of the sizing keep the figures of their own
runs.

Figures
-------

Every figure below was taken on the layout of this document's commit, except where a run names an
earlier layout.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 40 52

   * - run
     - command
     - result
   * - L1
     - ``signoff run CONFIG --only drc,lvs``, where CONFIG is signoff/sampler.toml with the sampler's
       layout and the benches left out
     - drc passes on the kit's KLayout deck and Magic's full rules, lvs passes,
       ``sampler.area_um2`` = 26716 (191.68 by 139.38 um)
   * - L2
     - ``$PYTHON_EXE tools/guard_ring.py build/gds/sampler.gds``
     - pass, a 1.000 um ring around 913 devices with 1924 licon and 1826 mcon cuts
   * - A1
     - ``signoff extract CONFIG sampler`` with parasitics "rc", then ``.venv/bin/python -m
       roavol.paths build/extracted/sampler.spice design/sampler.json``
     - trunk 7.35 ohm a side (10.58 ohm at res_high and 125 C), top-plate path 13.48 and 13.75 ohm
       (19.80 ohm), against budgets of 5 ohm each. The farthest input switch's piece reads 248 ohm
       on its own.
   * - A2
     - ``signoff extract CONFIG sampler`` in "c" and in "rc" on one core, and ``signoff sim CONFIG
       tone --corner ss_cold`` in each on the first layout of this issue
     - extraction 3.4 s in "c" and 14.6 s in "rc" with 14832 resistors. One tone run at ss_cold
       took 43 s in "c". In "rc" it had not finished after 10 minutes of CPU time and was stopped.
   * - A8
     - the "rc" netlist of A1, resistor ends counted by net
     - the dummies' plates are tied to vss inside each array, and vss holds 12830 of the 29664
       resistor ends, the top plates 8248
   * - E1
     - ``signoff sim CONFIG clock --corner ss_cold``, "c"
     - fall 258.3 ps at the Vcm gates and 300.7 ps at the input gates, skew 362.8 ps, edge gap
       290.3 ps
   * - E2
     - ``signoff sim CONFIG tone --corner ss_cold``, "c"
     - sfdr_db 36.15. The hold line rises 1.4 ns after clk falls and the bottom plates reach vrefn
       2.45 ns after it, so the readout is not complete by the end of the bench's 2 ns
   * - B5
     - ``.venv/bin/python tools/floor_run.py``
     - floor 125.19 dB against 71.50 dB for the transistors at tt on the schematic, 53.68 dB apart,
       so the figure is not flagged

B5 replaces every input, Vcm and cross switch and every bit driver by the floor switch of the
fall-time study, a conductance that follows the gate edge but not the signal. Its law comes from an
ngspice .op of each switch at its channel level in the tone bench. It was run at tt only.

State of the sign-off
---------------------

The layout is clean in drc and lvs, but it is not yet the sampler's signed-off view in
signoff/sampler.toml, whose rows are still judged on the schematic. On the extracted netlist the
readout takes 2.45 ns at ss_cold, more than the conversion's 2 ns set-up and the benches' 2 ns
readout (E1, E2), and the shared paths are over their budgets (A1). The clock generator and the hold logic must be sized on the
layout's wiring, and the trunk and top-plate path widened, before the extracted figures can stand
beside the schematic's. The "rc" extraction does not fit the CI budget (A2), so the sampler is planned
for "c" with the switches' contact resistance kept as a lumped resistor in the benches.
