Design review
=============

The plan of the sampler was read by three reviewers before any cell was drawn. Their findings were
checked with short ngspice runs on a simplified differential bottom-plate pair and with small Python
calculations, and the plan was changed for each. No limit of the specification was eased. The table
keeps those findings in the project's words. Parts are numbered as in the plan's order of work.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - With the Vcm switch opening last, SFDR and the differential pedestal do not move, because
       the block is symmetric (61.8 dB in both orders at ss_hot and a 100 ps fall). Only the common
       mode and the per-side HD2 show the reversed order.
     - Both fault entries stay as the specification writes them and are listed as misses where
       they do not catch. The tone bench prints edge_gap_ps on the extracted netlist under a goal,
       and a third fault entry fails the goals. The benches also print hd2_side_db and cm_step_mv.
     - The reversed-order patch at tt, ss_hot and ss_cold beside the clean run. Part 5 (whole
       sampler) and its clock generator.
   * - R2
     - high
     - The input switch at a quarter width passes SFDR at every corner but ss_cold (50.9 dB at
       ss_hot against 47.9 dB at ss_cold). A literal quarter of the per-bit switches falls under
       0.42 um, where ngspice has no model.
     - ss_cold is a locked corner and a sizer corner. The patch keeps every switch at 0.42 um or
       more. The sizer prints the predicted quarter-width SFDR and bandwidth, and a second entry
       fails the bandwidth row.
     - The quarter-width faults at all eight corners on the sized design. Parts 4 and 5. The
       0.42 um floor of the design file is tested now (test_design.py).
   * - R3
     - high
     - The first locked pending list made signoff fail, because it refuses a row under which
       nothing fails.
     - The locked list is the allowed superset. signoff/pending keeps only the rows under which
       something fails, plus the project's own rows for unbuilt parts.
     - signoff run on the first tree ends SIGNOFF OPEN with lock passing. Part 1, done here.
   * - R4
     - high
     - A two-tone record of 16 points cannot isolate IM3, since every pair of odd bins collides
       with a harmonic. The reading moves by 20 dB with the tone phases.
     - Short form at N = 32 on bins 4 and 5, characterisation at N = 64 on bins 1 and 9. The
       post script rejects a plan with any product up to fifth order on an IM3 bin.
     - Unit tests of the bin plan and a memoryless cubic, and the short form against N = 64 at tt.
       Part 3 (fall-time study) and part 5.
   * - R5
     - medium
     - A fixed skew between the two edges fails at slow edges. With a 3 ns fall, 300 ps of skew
       gave 53.2 dB at ss_hot against 62.9 dB with 800 ps.
     - The skew is a sizer output, bounded by the difference of the turn-off gate levels over the
       slowest gate slope plus the driver spread, and checked by edge_gap_ps.
     - A fall-time sweep at fixed skew at ss_hot and ss_cold, and edge_gap_ps at 0.6 V at every
       corner. Parts 4 and 5.
   * - R6
     - medium
     - Running every phase step as its own process costs about 36 minutes on two cores before DRC,
       LVS and extraction.
     - One ngspice process per bench and corner with the phases stepped in .control, runs of
       about 12 time constants, and a time budget for each CI step.
     - `taskset -c 0,1 bash .ci/run` on the first whole block. Part 5.
   * - R7
     - medium
     - A symmetric differential record has an empty HD2 bin, and a figure at the fall-time dip is a
       cancellation, so no figure can be held 20 dB above the simulation floor.
     - A figure within 20 dB of the floor or an empty bin is printed finite, clamped at the floor,
       flagged and left out of claims and agreement counts.
     - The floor bench at N = 16 and N = 64, and a post-script test with an all-zero bin. Part 3.
   * - R8
     - medium
     - Fixed-density trnoise sources freeze less than kT/C while the switch conductance falls, so a
       noise reading after the opening is low by about 27 % at a 1 ns fall. A source at vcm alone
       misses the Vcm and cross switches.
     - The loop density from .noise in track mode drives independent sources at inp and inn, and
       the reading is taken just before the early edge.
     - With linear switches the bench reads sqrt(2kT/C) times the gain within 10 %. Part 5.

Second review of the plan
-------------------------

Two more cases were found by reading the plan and the specification. Both hold for the plan. Neither
part is built, so each rule is written into the reason of its pending row.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - S1
     - high
     - The SNDR row is read from a behavioural loop on extracted weights, which gives about the ideal
       49.9 dB. A comparator with 1 LSB rms noise (3.1 mV) makes the error power 13 times the
       quantisation noise, so the true SNDR is 38.8 dB while the row still passes. An unsettled DAC
       or eight decisions that do not fit in 25 ns are missed the same way.
     - sndr_db comes from conversions at 20 MS/s with the extracted sampler and the transistor-level
       comparator, noise included. The behavioural loop serves INL and DNL only.
     - The roavol:stretch:sndr row stays pending with this rule. Part 6.
   * - S2
     - high
     - Capacitance-only extraction leaves out the resistance of the input trunk and of the path from
       the top-plate grid to the Vcm switch, which carry the whole array's current. At 2 pF per side
       500 MHz allows 159 ohm, and 10 ohm of such wiring takes a passing 520 MHz to 488 MHz.
     - The switches are extracted with parasitics "rc". For the whole sampler the resistance of the
       shared paths is brought into the track bench, at res_high and 125 C, as set out in the review
       below.
     - The sampler:spec:bandwidth row stays pending with this rule. Part 5.

Review of resistance extraction
-------------------------------

The fix for S2 changes the plan, so it was given to one reviewer with only the plan and the
specification. The proposal was to extract the sampler and the switch cells with parasitics "rc",
keep "c" for the unit capacitor, re-estimate the CI budget, and give the sizer a resistance budget for
the shared paths. The reviewer accepted it with the fixes below.

.. list-table:: Review of the rc proposal
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - A1
     - high
     - Magic 8.3.629 splits a net into resistors only where its resistance is large beside the
       strongest device on it, so a 10 ohm trunk may stay lumped.
     - Show that the rc netlist of the sampler holds the two shared paths before the plan relies on
       it, and otherwise let a project check of those paths stand in.
     - An rc extraction of the first array with switches, with the effective resistance from inp to
       the switch sources and from the top plates to the Vcm switch. Part 5.
   * - A2
     - high
     - Scaled from signoff's figure of 2 to 3 minutes per 256 MIM units, one rc extraction of the
       648 units takes 5 to 8 minutes, and each of the five layout faults repeats it. A synthetic
       netlist with 1,994 resistors ran a 5 ns transient 3 times slower with KLU and 10 times
       slower with the default solver.
     - Measure before adopting it for the sampler, set KLU in the spice options, draw the shared
       paths wide, and keep the sampler's rc extraction open if the budget is exceeded.
     - pex, one tone run at ss_cold in rc and in c, and one fault entry, timed under taskset on two
       cores. Part 5.
   * - A3
     - medium
     - Magic writes met2 at a fixed 0.125 ohm per square. The kit's high-resistance corner and the
       temperature slope give about 1.44 times that at 125 C, so an rc netlist is optimistic at the
       hot corners.
     - The sizer's budget for the shared paths is taken at res_high and 125 C, 1.44 times the
       extracted value.
     - A sizer test with the budget just past the limit at ss_cold and ss_hot. Part 4.
   * - A4
     - medium
     - Trunk resistance adds in full to each side's loop, while top-plate path resistance counts
       only through the Vcm branch when the cross switch sits at the grids, and the shared vcm feed
       carries no differential current.
     - The sizer models the trunk and the top-plate path as separate terms, and the cross switch is
       placed at the top-plate grids. The trunk runs on met3 or met4.
     - Tests of the resistance measurement, with a case just past its limit, the worst of two values
       in both orders, and a missing or garbled netlist. Parts 4 and 5.
   * - A5
     - medium
     - With rc the clock lines split into pieces, and edge_gap_ps read at a named piece can miss the
       line delay to the farthest gate.
     - The far end of the early line and the near end of the late line are labelled in the top cell,
       and edge_gap_ps is measured between them.
     - The clock-order fault prints a negative edge_gap_ps rather than voiding its run. Part 5.
   * - A6
     - low
     - Under rc, .ic reaches the other pieces of a net only without uic.
     - No bench uses uic.
     - One tone run at tt with and without its .ic. Part 5.
   * - A7
     - low
     - Wire resistance changes neither kT/C nor the differential pedestal, so only run time grows.
     - No change of method.
     - The timing runs of A2. Part 5.
   * - A8
     - low
     - Magic extracts the dummy plates in rc only if they form a large net, such as one tied to vss,
       which costs time. Once the bandwidth row passes, its pending row goes and nothing tracks S2.
     - State where the dummies are tied, and close S2 by the comparison of A3 in the sizing report.
     - The first full rc run at ss_cold and ss_hot. Part 5.

Contact resistance of the switches
----------------------------------

A probe of this part showed that S2 is wider than the shared paths. The kit's Magic deck gives
185 ohm for each diffusion contact cut. With the MSB input switch extracted in "c", the ron bench
reads 54.2 ohm at tt and 0.4 V. Extracted in "rc" it reads 77.5 ohm, so 23 ohm of contact and wiring
resistance is missing from every capacitance-only netlist. A count of the cuts gives about 13 ohm
(14 cuts per source or drain strip, strips shared between two fingers, plus the mcon, via1 and met1
shares), so Magic's figure is about 1.75 times the count. We took the conservative figure, and the
three switch cells are extracted in "rc" from this part on. The model library and the sizer must
add a contact resistance of about 250 ohm um divided by the switch width, because an .op of the
bare device does not see it. The readings come from `signoff sim signoff/sampler.toml ron --corner
tt` with the switch cells in "rc" and, for the "c" figure, from the same command on a scratch copy of
the configuration with "c".

Review of the sampler schematic and its benches
-----------------------------------------------

The whole sampler was first drawn in schematic with its clock generator and the tone and track
benches. That step added bench resistors in place of the switches' "rc" extraction, bit-driver
logic, a stretch row that carries the edge gap to its goal, and faults built as patches of the
design file and of the generator. The proposal and its first figures were given to one reviewer
with only the plan and the specification. The design was changed for each row below before the
figures of the sampler document were taken.

.. list-table:: Review of the sampler schematic
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - B1
     - high
     - The track bench read the bandwidth only at the common mode, where the input switches conduct
       best. At the top of the swing the 40 um design read 460 MHz at ss_hot against 512 MHz at the
       common mode.
     - bw_mhz is the least of the readings at the common mode and with 0.2 V of offset each way.
       The starting design missed the row then, so the input switch was widened to 60 um and the
       cross switch to 20 um (611 MHz at ss_hot).
     - test_track.py takes the least in every order of three readings. The track bench at the eight
       corners.
   * - B2
     - high
     - The contact lump charged 250 ohm um once a switch, half of Magic's "rc" figure for the MSB
       switch, which would let a switch pass the row with too little width.
     - The lump charges 250 ohm um on each terminal. It reads 16.7 ohm at 30 um against 14.2 ohm
       that Magic's extraction adds, and is used only while the schematic stands in.
     - test_design.py checks the lump against the hand calculation. The ron bench in "rc" and "c"
       at tt.
   * - B3
     - medium
     - Hold followed the input switches' gate alone, so with the clock order reversed the bit
       drivers could turn on while the Vcm switch still held the top plates, and a lost sample
       would not show in SFDR.
     - Hold waits for both gate lines. The tone bench prints gain_db.
     - The reversed order at the eight corners keeps the gain within 0.1 dB of the clean run.
   * - B4
     - medium
     - Four nanoseconds of tracking may be under 12 time constants at the top of the swing,
       most of all with quarter-width switches, so the quarter-width fault might be caught by the
       start of the run rather than by distortion.
     - No change. The start-up error is linear in the input and lands on the fundamental.
     - The quarter-width design at ss_cold with 4 and 12 ns of tracking, 46.22 against 46.21 dB.
   * - B5
     - medium
     - No linear-switch floor was run for the whole sampler, so a figure near the numerical floor
       could not be told from a real one, most of all at ff_cold (84.8 dB).
     - The floor run is not added. The maximum step is checked at ss_cold and ff_cold instead.
     - 5 against 10 ps at ss_cold moves 0.004 dB, and 2 against 10 ps at ff_cold moves 0.74 dB.
   * - B6
     - medium
     - The stretch row edge_gap is not in the locked specification, and a corner that did not print
       the figure might pass unseen.
     - The configuration says that the row only carries the figure to its goal. A tone run whose
       post script fails also fails the sfdr row at that corner.
     - test_tone.py fails a run with no crossing. The datasheet of part 9 must leave the row out.
   * - B7
     - low
     - edge_gap_ps takes the threshold of a 10 um device, while the 0.42 um input switches turn off
       at a higher gate level and so earlier.
     - No change. The shift is a few picoseconds against a gap of 124 ps or more.
     - test_tone.py runs the .op at ss_cold, 105 mV and about 8 ps at a 100 ps fall.
   * - B8
     - low
     - The clock generator is sized at tt only, so the fall time and skew differ at the other
       corners from the design file's figures that the sizer will assume.
     - The clock bench reports both at every corner, and the sizer must use them.
     - The clock bench at the eight corners, falls from 79 to 138 ps and skews from 137 to 294 ps.

Review of the sizer
-------------------

The first sizing was given to one reviewer with the plan, the earlier review, the requirement of
the sizer and the document Sizing of the sampler as it then stood. The reviewer ran small
calculations with the sizer's estimates and no ngspice. Each row below was weighed against the
design, and the margins, the fall-time bound and the channel length were changed before the search
was run again. The figures in the failing cases are those of the first sizing.

.. list-table:: Review of the sizer
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - C1
     - high
     - The SFDR margin of 6 dB came from the plan's design, but the model's miss grows as the
       input switches narrow, from 4.2 dB on the plan to 5.7 dB on the first sizing and 8.0 dB at
       a quarter width at ss_cold. A point predicted at the margin could read under 50 dB.
     - The margin is 8 dB, the quarter-width miss.
     - The tone bench on the sized design at the eight corners, 54.70 dB at ss_cold against
       59.90 dB predicted.
   * - C2
     - high
     - The bandwidth margin of 15 % equalled the estimate's allowed error and left nothing for the
       layout. The first sizing read 522.7 MHz at ss_hot, and 8.3 ohm more at the input would take
       it under 500 MHz.
     - The margin is 20 %, with 5 % for the wiring capacitance that the benches lack. The contact
       lump stays at 250 ohm um a terminal, which is 1.75 times the count of cuts and over what
       Magic's extraction adds, and is not raised with temperature.
     - The track bench on the sized design, 553.9 MHz at ss_hot. The extracted sampler's track
       bench in part 8.
   * - C3
     - medium
     - The fall time's bound of 150 ps held at tt only, and the slow corners fell at 160 to 207 ps,
       past the 160 ps where the fall-time study finds the channel charge ruling.
     - The fall at tt is bounded so that every corner's fall stays under 160 ps, 115 ps with the
       measured ratios.
     - test_size.py checks the bound against the ratio of ss_hot. The clock bench on the sized
       design, 162.3 ps at ss_hot.
   * - C4
     - medium
     - The sizer scales a 10 um device's table to every input group, but the narrowest groups sit at
       0.42 um, where the threshold is higher. The document also gave the design file's total width
       where the groups' sum is larger.
     - The document gives both widths. Tables of narrow devices are not taken, and the
       quarter-width bandwidth miss of 21 to 38 % is named with this cause.
     - Not run.
   * - C5
     - medium
     - The noise row binds at capacitance low and 125 C, where no bench figure was given.
     - The noise bench runs there on the sized design.
     - ``tools/noise_runs.py cap_low``, 90.25 uVrms in the record and 95.02 uVrms in the integral
       against 101.94 uVrms predicted. The linear-switch check of R8 in test_noise.py.
   * - C6
     - medium
     - The document put the distortion misses down to the swing of the on-resistance, but ff_cold,
       where it swings least, misses most, and the IM3 miss passes 8 dB at some corners.
     - The document no longer names a cause and lists the candidates. IM3 lies 16 dB inside its
       row at the corner that binds.
     - No floor run of the sampler (B5).
   * - C7
     - low
     - The pedestal estimate counts the Vcm switches' mismatch only and was checked at tt only.
     - No change. On the sized design the predicted sigma comes within 2 % of the 40 samples at tt.
     - The pedestal bench over 40 samples at tt.
   * - C8
     - low
     - The length was not searched, since only 0.15 um had device tables, and the document cited
       files by name.
     - Tables at 0.18 um were added, and the polish tries each longer length. The documents cite
       each other by title.
     - The search on the sized design, whose values missed a row at 0.18 um.

Review of the CDAC array
------------------------

The first complete layout of the array was given to one reviewer with the plan, the specification,
the requirements of the arrays and of the whole sampler's layout, and a summary of the cell with its
measured weights. The reviewer ran one small Python count of the placement and no extraction. Each row
below was weighed against the cell, and the rows that concern this cell were acted on before it was
committed. The rest are carried to the sampler's layout.

.. list-table:: Review of the CDAC array
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - D1
     - high
     - The extracted array is 1506.9 fF a side against the 1.29 pF the sizer chose, so the sampler's
       bandwidth may lose its margin, and the charge-sharing gain of 0.964 is the cell's alone.
     - The document CDAC array splits the weight into the units' model capacitance and the
       extracted capacitance between the plates. The extracted array goes back into the sizing
       when the sampler is laid out.
     - The track, noise and pedestal rows after extraction at every corner, with the sampler's
       layout.
   * - D2
     - high
     - The time of pex and of one "rc" extraction were not reported, and with "c" the wiring
       resistance of tracks, buses and grid lies in no netlist.
     - Both times were measured and are in the document (1.7 to 1.8 s in "c", 3.4 to 4.0 s and
       2982 resistors in "rc"). The resistance is read with the sampler's extraction.
     - The runs of the document CDAC array, extraction. A1 and A2 with the sampler's layout.
   * - D3
     - medium
     - Errors in percent hide their size in LSB, and the weights of a "c" netlist carry no
       mismatch.
     - The weight reader prints each error in percent and in LSB. The kit's mismatch of the unit
       goes into the behavioural loop of the converter.
     - tests/test_weights.py. The row roavol:sar:inl_dnl stays open for the loop.
   * - D4
     - medium
     - The bottom plates join on met1, where the plan says met2 and met3, and the stubs differ in
       length by track.
     - The document gives the reason for met1 (four tracks under a row and a via2 for each unit)
       and the grid's clearance from the via3 pads. The stubs lie under the plates, in their
       shadow.
     - drc and lvs of cdac in signoff, and the weight table.
   * - D5
     - low
     - Edge sites go to b7, b6 and b5 only, so an edge effect becomes an error of those bits, and
       the east column's lower coupling remains.
     - A bar in every gap removes the edge rows' difference. The east column's is named in the
       document. Placements that traded edge sites between bits were tried and read worse.
     - The weight table, where b7, b6 and b5 lie within 0.08 LSB.
   * - D6
     - low
     - b0 and term cannot have their centroids at the centre, so the centroid check needs its
       own limit for them.
     - Each sits beside the centre, and the check allows half a pitch and one grid step in each
       axis.
     - tests/test_centroid.py, with b0 one site further out failing.
   * - D7
     - medium
     - LVS drops shorted dummies on any net, so an array whose dummy ties were lost still matches.
     - The centroid check fails when a dummy's plates are on any net but vss.
     - tests/test_centroid.py, with the dummies unlabelled and on vdd.
   * - D8
     - medium
     - With the arrays mirrored about a vertical axis, the input switches sit at the outer edges,
       far from the clock generator, and routes over an array couple into its top plate.
     - For the sampler, mirroring about a horizontal axis keeps both bus edges west and both
       collectors east, beside the Vcm and cross switches. The sampler's abstract keeps routes off
       the grid.
     - The floorplan of the sampler's layout, and the coupling to topp and topn in its extraction.
   * - D9
     - low
     - The guard-ring result was not reported, and a nested ring makes inside ambiguous.
     - The result is in the document, and the check judges the innermost ring around every
       device, with a nested case among its layouts.
     - tests/test_guard_ring.py on its layouts and on the built cell.
   * - D10
     - medium
     - The summary lacked the schematic, the document and its picture, the reader's tests, the
       centroid result and the CI time, and quoted trial figures without their runs.
     - All are delivered, and the document quotes no trial figure.
     - The CI run of this change.

Runs of the sampler's layout
----------------------------

The sampler is signed off on its "c" extraction. Each run is named in the document Layout of the
sampler, Figures.

.. list-table:: Runs for the rows above
   :header-rows: 1
   :widths: 10 45 45

   * - row
     - run
     - result
   * - A1
     - A1, the "rc" extraction read by roavol.paths
     - the trunk reads 4.44 ohm at res_high and 125 C, within its 5 ohm budget. The top-plate path
       reads 9.81 ohm, over its budget, and holds the Vcm and cross switches' drain contacts.
   * - A2
     - A2, pex and one tone run at ss_cold in "c" and "rc"
     - 5.4 s and 21.3 s of extraction on two cores. The tone run took 47.7 s in "c" and had not
       finished in "rc" when signoff stopped it after 30 minutes, so the sampler keeps "c".
   * - A3, S2
     - A3, the track bench at ss_hot before and after extraction
     - 637.9 MHz on the schematic, 527.0 MHz on "c" with the lumped resistors and 531.7 MHz on "rc"
       scaled to res_high and 125 C without them
   * - A5
     - A5, the clock-order fault on the extracted netlist
     - edge_gap_ps reads -220.3 ps at ss_cold and every run completes
   * - A6
     - A6, the tone bench at tt with and without an .ic on the top plates
     - 71.0024 dB in both
   * - A8
     - A8
     - the dummies are tied to vss inside each array, where vss holds 21234 of the 43146 resistor
       ends
   * - B5
     - B5, tools/floor_run.py at tt
     - the floor lies 49.20 dB under the transistor figure
   * - D8
     - L1 and the floorplan picture
     - the arrays are mirrored about a horizontal axis, the collectors face the Vcm and cross
       switches, and no route crosses an array's grid

Review of the sizing on the layout
----------------------------------

The first extraction made the clock and hold logic two to three times slower than on the
schematic. Sizing the logic on the layout's wiring, widening the input switch and adding the set-up
row were given to one reviewer with only the plan and the specification. The rows keep the
reviewer's cases in the project's words, and the last column says what was done.

.. list-table:: Review of the sizing on the layout
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - state
   * - E1
     - high
     - The set-up bench timed only the all-zero code, so the MSB's driver to vrefp, with a third of
       the overdrive, was never timed.
     - Drive the first code at both ends of the swing and judge topp minus topn against a fraction
       of a step.
     - Done. The bench drives dp = 1000 0000 and dn = 0111 1111 in both polarities and reads the
       top plates within 0.5 mV. It read 2469 ps at ss_hot on the annotated schematic until the
       drivers to vrefp were drawn three times wider.
   * - E2
     - high
     - The set-up and the edges are read on "c", which has no resistance in the drivers, the gate
       lines or the rails.
     - Compare with "rc" at the slow corners.
     - Run for set-up. "rc" reads 2145 ps at ss_hot and 2130 ps at ss_cold against 1747 and 1743 ps
       in "c", over the row's 2000 ps, and the pending list holds it with three attempts.
   * - E3
     - high
     - Signing off on "c" with lumped resistors departs from the plan's "rc" switches, and no "rc"
       run compares SFDR.
     - One complete "rc" tone run at ss_cold, and the deviation in the pending list.
     - Not met. The tone run at ss_cold in "rc" had not finished when signoff stopped it after 30
       minutes, so SFDR in "rc" is unknown. The pending list holds the single mode of a cell as a
       fault of the tool.
   * - E4
     - medium
     - The "rc" resistors are simulated at their nominal values, not at res_high and 125 C.
     - Scale them by 1.44 for the comparison.
     - Done in A3.
   * - E5
     - medium
     - The lumped contact resistance does not follow from 250 ohm um at 35 um, and the top path's
       excess is not split.
     - Derive it from the design file and state what it covers.
     - The design file gives 14.0 ohm for the input switches and 8.35 ohm for half of the top-plate
       branch. The split of the top path's resistance into metal and contact is not made.
   * - E6
     - medium
     - The widened input switch and the logic's multiples, chosen outside the sizer, leave its
       predictions stale, the quarter-width fault among them.
     - Model the bottom plates' wiring in the sizer and run it again.
     - Open. The sizer's agreement with the extracted block is the subject of its own repair, and
       the quarter-width fault was run again at 8.75 um.
   * - E7
     - medium
     - The skew is tuned on the annotated schematic and compared with the extraction only at one
       corner.
     - Compare falls and skew on both at tt and ss_cold.
     - Done in run W2 of the layout document.
   * - E8
     - medium
     - A 10 % drift of the wiring table can move the skew past the sizing tolerance, and a missing
       net or extraction could pass.
     - A tighter limit, and failure on a missing net or file.
     - The limit is 5 %. The reader fails on a net without capacitance, a garbled line and a missing
       file, each with a test.
   * - E9
     - medium
     - No row checks that the bit drivers turn on only after the input switches are off, at the
       bottom of the swing.
     - A goal on the gap between the two gate lines.
     - Open. In run W1 hold rises through 0.9 V 378 ps after gate_input falls through it, on the
       extraction at ss_cold.
   * - E10
     - medium
     - The set-up measure picks the latest of several values and can find none.
     - Tests in both orders and for a run that never settles.
     - Done in tests/test_setup_bench.py, with a step just inside and just past the band.
   * - E11
     - low
     - Coupling put on vss is wrong for the bottom plates' coupling to the top plates.
     - Use the table for the logic only.
     - The table feeds only the clock sizing, whose gate edges do not depend on the bottom plates.
   * - E12
     - low
     - Coupling onto the floating top plates after both switches open escapes a windowed pedestal.
     - Compare the readout at zero input with the pedestal.
     - The pedestal bench already reads topp minus topn at the end of the readout.
   * - E13
     - low
     - The edge gap is read without mismatch.
     - Read it over the pedestal's 40 samples.
     - Open.
   * - E14
     - low
     - The reversed-order fault in the pedestal bench is read at zero input only, where the order
       cancels.
     - Read it at full scale.
     - Open. The pedestal at three input levels is its own repair.
   * - E15
     - low
     - A committed table derived from extraction could reach the signed-off netlist as ideal
       capacitors.
     - Keep it to the clock tool's working netlist.
     - The table is read only by roavol.clock, and lvs refuses ideal elements.
