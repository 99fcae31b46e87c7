CDAC array
==========

Design
------

The cell cdac is one side's 8-bit binary capacitor array. It holds 256 active cap_mim_m3_1 units
of the design file's size (1.435 um, which Magic's generator draws as 1.44 um) on a 16 by 16 grid,
inside one ring of 68 dummy units and a guard ring. The sampler places it twice, mirror-imaged.
layout/cdac.tcl draws it in Magic from the design file and from the placement table
layout/cdac_placement.txt, which ``python -m roavol.placement design/sampler.json`` writes. A change
of the unit size is therefore a rebuild. cells/cdac.sch and its netlist are generated from the design
file like the other cells.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and edge
     - meaning
   * - top
     - met4, east
     - the top plates of all active units
   * - b7 to b0
     - met3, west
     - the bottom plates of each bit, 128 to 1 units
   * - term
     - met3, west
     - the bottom plate of the terminating unit
   * - vss
     - met1, on the guard ring
     - guard ring and dummies

The cell measures 94.35 by 56.75 um, 5354 um2, as signoff's lvs reports it (cdac.area_um2). The
unit pitch is 4.44 um by 2.98 um. It keeps every MIM 1.34 um from the metal3 of any other plate, which
Magic's rule capm.11 asks for.

Placement
---------

Every bit of two or more units is point-symmetric about the array centre, so that its centroid lies
there exactly. The bits are dealt out by classes of sites that the symmetry keeps. b7 takes one colour
of the checkerboard, b6 the other colour in rows 0 and 3 modulo 4, b5 the rest of that colour in
columns 0 and 3 modulo 4, b4 the rest in rows 1 and 6 modulo 8, and b3 the rest in columns 1 and 6
modulo 8. The last eight sites form four symmetric pairs. The pair nearest the centre goes to b1, the
pair in the same rows to b7, and the other two to b2. b7 gives up its two sites at the centre to b0
and the terminating unit, which sit diagonally beside the centre, half a pitch off in each direction.

The two halves of each bit are interleaved rather than placed in blocks. Every bit of four or more
units has a quarter of its units in each quadrant, spread over rows and columns of the classes above.
No row holds more than four bits, because four tracks fit under a row of plates. roavol.placement
checks the counts, the symmetry, the quadrants and the rows when it writes the table.

.. figure:: cdac_placement.png

   The placement, drawn from the table by layout/placement_picture.py (``make cdac-picture``).

Wiring
------

Each unit's bottom plate drops through a via2 between the MIM and the generator's via3 pad, down a
short met2 stub and through a via1 onto its bit's met1 track. Up to four tracks a row run west under
the plates, so that they lie in the plates' shadow wherever the top plate's metal crosses them. They
end on nine vertical met3 buses at the west edge, one a bit, which are the bottom-plate ports. The
buses of b7 and b6 are 2 um and 1 um wide and the others 0.5 um. The input switches and bit drivers of
the sampler belong beside them.

The plan lets the bottom plates leave on met2 and met3. The tracks are met1 instead, because a row
needs four of them under its plates, and a via2 beside each MIM can reach a met1 track through its own
met2 stub, whereas met2 tracks would leave no room for the via2 pads between them. The tracks are
0.26 um wide, with one via2 and two via1 cuts for each unit, and the buses are met3.

The top plates join on a met4 grid. One 0.4 um stripe runs over the MIM contacts of each column, and a
0.5 um bar runs in each of the 17 gaps between rows. The grid leaves to the east onto a 1 um collector
that carries the port top. The stripe is narrower than the MIM contact so that the bottom-plate metal
beside it sees less of the top plate. A bar in every gap gives each active row the same met4 above and
below it. Where a row holds four tracks, the largest bits take the two outer tracks, nearest the bars,
because their many units share what those tracks pick up from the bars. The grid keeps 1.68 um from
each unit's via3 pad along the stripes and 0.38 um beside the pads along the bars.

Each dummy's MIM contact is joined on met4 to its own via3 pad, so that both its plates are one net.
The dummies' met3 plates are merged into one ring, which is tied to the guard ring at the four corners
through via2 and via1. Both plates of every dummy are therefore on vss, and LVS drops the dummies as
shorted devices. The schematic holds only the 256 active units, with vss as a port that nothing in it
connects to.

The guard ring is a closed p+ tap ring 1 um wide around the whole cell, buses and collector included.
It carries licon cuts along its inner half and mcon cuts along its outer half, because Magic does not
stack the two contacts, and li and met1 over its full width. Its met1 is labelled vss.

Checks
------

.. list-table:: Checks of the cell
   :header-rows: 1

   * - check
     - what it judges
     - run by
   * - drc
     - the kit's KLayout deck and Magic's full rules
     - signoff
   * - lvs
     - 256 devices and 11 ports, the 68 dummies dropped as shorted devices
     - signoff
   * - pex
     - the netlist with parasitics "c" that the weights are read from
     - signoff
   * - guard ring
     - a closed p+ tap ring with li and met1 over it, licon and mcon cuts on it and a vss label, around
       every MIM and MOS gate of the cell
     - tools/guard_ring.py, by tests/test_guard_ring.py on build/gds/cdac.gds
   * - centroids
     - each bit's centroid against the array centre, from the units' bottom-plate nets as the GDS joins
       them to the labelled buses
     - tools/centroid.py, by tests/test_centroid.py on build/gds/cdac.gds
   * - placement
     - unit counts, point symmetry, quadrants and bits a row, and the committed table against the design
       file
     - roavol.placement, by tests/test_placement.py
   * - weights
     - the reader against ngspice's AC current on the built netlist for b7 and b0, within 0.1 %, and the
       committed weights against the built netlist
     - roavol.weights, by tests/test_weights.py

Both KLayout checks are the project's own, because signoff does not judge them, and each has its test
layouts. Where rings are nested, the guard-ring check judges the innermost ring that encloses every
device, so that inside the sampler it will judge the block's ring. The centroid check also fails when
a dummy's plates are on any net but vss, because LVS drops a shorted dummy on any net and would pass an
array whose ties to the guard ring were lost. tests/cases/guard_ring_layouts.py writes a closed ring, rings with a 0.005 um gap in the tap
or in met1 alone, rings without li, met1, licon, mcon, psdm or the vss label, and a device over the
ring's inner edge and one outside it. tests/cases/centroid_layouts.py writes arrays from a placement
table, among them the committed one with one unit moved a site in each direction.

The fault open_bottom_plate guards the wiring. Its patch, tests/faults/open_bottom_plate.patch,
leaves out the via stack that joins the b6 track of the top active row to the b6 bus. signoff's faults
check rebuilds the layouts on the patched copy, and lvs of cdac fails with the cut-off plates as a net
of their own.

``$PYTHON_EXE tools/guard_ring.py build/gds/cdac.gds`` passes. It finds 324 devices inside the ring,
whose box is 94.1 by 56.5 um and whose narrowest part is 1.000 um wide, with 866 licon and 828 mcon
cuts. ``$PYTHON_EXE tools/centroid.py build/gds/cdac.gds`` passes with these offsets.

.. list-table:: Centroid offsets from the array centre
   :header-rows: 1

   * - bit
     - units
     - dx (um)
     - dy (um)
     - limit
   * - b7 to b1
     - 128 to 2
     - 0.00000
     - 0.00000
     - 0.005 um in each axis
   * - b0
     - 1
     - -2.22000
     - -1.49000
     - half a pitch and 0.005 um in each axis
   * - term
     - 1
     - 2.22000
     - 1.49000
     - half a pitch and 0.005 um in each axis

Weights
-------

``make cdac-weights`` reads the extracted netlist, build/extracted/cdac.spice, with roavol.weights and
writes data/cdac/weights.json, which the later INL and DNL analysis reads. Each bit's weight is the
model capacitance of its units plus every extracted capacitance between its bottom-plate net and top.
The unit model is the kit's C = ca (w + dw) (l + dw), with ca = 2 fF/um2 and dw = 0.15 um fitted to
the unit capacitance that ngspice measured at tt for the sizer's corners. The error is the weight
against its ideal share of the whole array, 128 to 1 of 256, in percent of that share and in LSB of
the whole array.

.. list-table:: Weights at tt (make cdac-weights)
   :header-rows: 1

   * - bit
     - units
     - C (fF)
     - error (%)
     - error (LSB)
   * - b7
     - 128
     - 752.994
     - -0.063
     - -0.080
   * - b6
     - 64
     - 376.474
     - -0.069
     - -0.044
   * - b5
     - 32
     - 188.714
     - 0.185
     - 0.059
   * - b4
     - 16
     - 94.224
     - 0.043
     - 0.007
   * - b3
     - 8
     - 47.251
     - 0.339
     - 0.027
   * - b2
     - 4
     - 23.613
     - 0.285
     - 0.011
   * - b1
     - 2
     - 11.831
     - 0.496
     - 0.010
   * - b0
     - 1
     - 5.912
     - 0.441
     - 0.004
   * - term
     - 1
     - 5.919
     - 0.550
     - 0.006

The whole array is 1506.9 fF. Of it, 1294.4 fF is the units' model capacitance, and 212.5 fF is the
extracted capacitance between the bottom plates and the top plate, 0.83 fF a unit. The top
plate's parasitic capacitance to everything else, which is vss here, is 56.3 fF. The charge-sharing
gain C/(C + Cp) is 0.964 for this cell alone. The weights alone give a largest DNL of -0.163 LSB, from
code 63 to 64, and a largest INL of 0.120 LSB at code 63, with the INL taken against the line through
the end points.

The array is 17 % larger than the 1.29 pF a side that the sizer chose, because of the extracted
capacitance between the plates and because the generator draws the 1.435 um unit as 1.44 um. The
sampler's bandwidth, noise and pedestal with this array are judged with the sampler's layout.

The small bits read up to 0.55 % heavy. Their tracks run past many columns for few units, and each
length of track picks up a little capacitance to the bars beside its row. The units of the east
column also see the dummies' top plates, on vss, where other units see an active neighbour's top
plate. These are systematic effects of this wiring, and they set the DNL above. The random mismatch
of the kit's MIM model, 0.47 % over the square root of the unit's area in um2 with dw added, is about
0.3 % a unit.

Extraction
----------

The pex check runs with parasitics "c". Its time and that of one "rc" extraction were measured once
outside CI, for design review A2. Each extraction ran three times through ``signoff run
signoff/sampler.toml --only pex`` on a copy of the configuration that lists only cdac, under taskset on
two cores.

.. list-table:: Extraction of cdac
   :header-rows: 1

   * - parasitics
     - wall time
     - resistors
   * - c
     - 1.7 to 1.8 s
     - none
   * - rc
     - 3.4 to 4.0 s
     - 2982

The resistance of the tracks, buses and grid is therefore cheap to extract. What it costs in
simulation, and whether the arrays are extracted in "rc" inside the sampler, is decided with the
sampler's layout.

Not done here
-------------

The cell is not yet placed in the sampler, so neither its wiring resistance nor its effect on the
specification rows has been simulated. The sizer's area estimate tiles the drawn unit cell with the
0.84 um MIM spacing, where the array needs 1.34 um from other plates and room for its buses and ring.
It reads one array as 3584 um2 against the 5354 um2 drawn.
