Sampler cells
=============

The first cells of the sampler are the unit capacitor of the CDAC arrays, the input switch of the
MSB, the Vcm switch and the cross switch between the top plates. Each is drawn by a Magic Tcl script
under layout/ from the sizes in design/sampler.json, and each has an xschem schematic and its
netlist under cells/. The schematics are written by ``python -m roavol.schematic`` and netlisted by
tools/netlist.sh, and signoff compares both with fresh copies on every run.

Sizes
-----

The design file holds starting sizes until the sizer writes it. The 1.8 um unit, about 2 pF per side
with 256 units, is the plan's example, and so was the input switch of 40/0.15 per side at first. The
plan gives no example for the Vcm and cross switches, so we chose them. With the whole sampler drawn
in schematic, the track bench read 422 MHz at ss_hot at the top of the swing with those sizes, under
the bandwidth row, so the input switch was widened to 60/0.15 per side and the cross switch to
20/0.15 (Sampler schematic and benches, section Sizes). The clock fall time of 100 ps is the edge of the review's
distortion runs, and the 200 ps skew is well above the turn-off level difference over the gate slope
of such an edge (about 8 ps). The per-bit input switches take the width of their bit's share of the
256 units, so the MSB switch has half of the 60 um. Switches are split into fingers of at most
``layout.finger_w_max_um``.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - size
   * - unitcap
     - sky130_fd_pr__cap_mim_m3_1
     - 1.8 um by 1.8 um
   * - input_switch_msb
     - sky130_fd_pr__nfet_01v8
     - W = 30 um in 6 fingers, L = 0.15 um
   * - vcm_switch
     - sky130_fd_pr__nfet_01v8
     - W = 20 um in 4 fingers, L = 0.15 um
   * - cross_switch
     - sky130_fd_pr__nfet_01v8
     - W = 20 um in 4 fingers, L = 0.15 um

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - layer
     - meaning
   * - unitcap
     - top
     - met4
     - MIM top electrode, toward the top-plate grid
   * - unitcap
     - bot
     - met3
     - bottom plate
   * - input_switch_msb
     - in, out
     - met2
     - source to the input, drain to the bottom plate
   * - vcm_switch
     - top, vcm
     - met2
     - drain to the top plate, source to vcm
   * - cross_switch
     - topp, topn
     - met2
     - the two top plates
   * - each switch
     - gate
     - met1
     - gate
   * - each switch
     - vss
     - met1
     - substrate ring

Layout
------

Magic's device generators draw the transistors and the MIM unit. The generator leaves the fingers of
a transistor unwired, so the script reads the contact positions back from the generated cell. The
source strips meet an m2 bus in the upper half of the fingers that leaves to the left, and the drain
strips meet an m2 bus in the lower half that leaves to the right. Both rows of gate contacts are
joined on met1 to a spine on the right. The p+ ring of the generator is strapped on met1 and is the
vss port. Two m2 buses need fingers of at least 0.94 um, and the script stops with a message below
that. The MIM unit keeps the generator's via3 from the bottom plate to a met4 pad, so the array's
top-plate grid must keep clear of that pad.

Extraction
----------

The switches are extracted with parasitics "rc" and the unit capacitor with "c". The reason is
given under contact resistance in the design review.

Unit capacitor
--------------

The kit's model gives the unit 2 fF/um2 over its sides each widened by 0.15 um, which is 7.605 fF
for the 1.8 um unit at nominal capacitance. The extracted wiring of the unit, from the pex netlist
of ``signoff run signoff/sampler.toml``, is given below.

.. list-table::
   :header-rows: 1

   * - between
     - capacitance
     - share of the unit
   * - bot and substrate
     - 0.708 fF
     - 9.3 %
   * - top and substrate
     - 0.149 fF
     - 2.0 %
   * - top and bot, outside the MIM
     - 0.420 fF
     - 5.5 %

The unitcap bench (benches/unitcap.sp) reads the capacitance seen from the top plate with the
bottom plate grounded. ``signoff sim signoff/sampler.toml unitcap --corner CORNER`` gives 8.174 fF
at tt, which is the sum of the MIM and the two top-plate wiring terms above. The corners with high
capacitance (ss_hot and ss_cold) read 9.895 fF and ff_cold, with low capacitance, reads 6.694 fF.
The other corners read as tt. One side of 256 units is therefore 1.714 pF at the least. The test
test_benches.py runs the bench on the schematic netlist at tt and compares it with the model's
formula within 0.5 %.

On-resistance of the MSB input switch
-------------------------------------

The ron bench (benches/ron.sp) holds the gate at vdd and reads the small-signal resistance of the
extracted switch at five input levels. The table gives the figures in ohm from
``signoff sim signoff/sampler.toml ron --corner CORNER`` at each corner, with the switch in "rc".

.. list-table::
   :header-rows: 1

   * - corner
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
     - 0.7 V
   * - tt
     - 46.2
     - 50.3
     - 56.5
     - 66.4
     - 85.0
   * - ss_hot
     - 68.9
     - 79.8
     - 98.4
     - 137.3
     - 249.1
   * - ss_cold
     - 51.9
     - 61.5
     - 80.3
     - 130.7
     - 390.2
   * - ff_cold
     - 33.3
     - 35.2
     - 37.7
     - 41.2
     - 46.6
   * - sf_cold
     - 37.4
     - 40.3
     - 44.7
     - 51.9
     - 65.3
   * - sf_hot
     - 53.0
     - 57.3
     - 63.3
     - 72.2
     - 87.1
   * - fs_cold
     - 40.0
     - 43.8
     - 49.9
     - 60.7
     - 84.9
   * - fs_hot
     - 57.3
     - 62.9
     - 70.9
     - 83.9
     - 108.2

The same command on a scratch copy of the configuration with the switch extracted in "c" reads 32.0
to 70.6 ohm at tt and 37.7 to 375.7 ohm at ss_cold over the same levels. The plan gives 47 to 101
ohm and 54 to 501 ohm for a 20/0.15 switch, which is 31.3 to 67.3 ohm and 36 to 334 ohm at 30 um.
These agree within 5 % at tt and within 12 % at ss_cold, where the rest of the difference at 0.7 V,
with the switch close to turning off, was not traced. The "rc" figures are higher by 14 to 15 ohm at
every level at both corners, because Magic's contact and wiring resistance has no corner or
temperature dependence. The bench's AC reading is compared in test_benches.py with a DC difference of
two operating points 20 uA apart on the schematic netlist at tt, and the two agree within 1 %.

Sign-off
--------

``signoff run signoff/sampler.toml`` ends SIGNOFF OPEN. DRC on the kit's KLayout deck and Magic's
full rules, LVS and extraction pass for the four cells, and the planted spacing fault is caught by
DRC. The specification rows stay open until the whole sampler and its benches exist, as
signoff/pending lists.
