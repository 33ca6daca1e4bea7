=====================
makhv tiled cells
=====================

1 Design
========

The pass device, the compensation capacitors, the resistors and the
matched transistors of makhv are tiled from the leaf cells by Tcl procedures that run in Magic. Each
tiler reads one parameter list, writes the cell under build/mag and writes
the SPICE schematic of the same cell under build/schematic. Both views are
drawn from the same list, so they cannot disagree. The tilers are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Tiler
     - Leaves
     - Output
   * - layout/tile/pass_array.tcl
     - pmos_unit_pass, end_dummy_pass
     - K main units and one or two sense units at the centroid, with off
       fingers, end dummies and straps
   * - layout/tile/cap_array.tcl
     - mim_unit
     - Rows and columns of MIM units under one pair of plate straps
   * - layout/tile/ladder.tcl
     - rhigh_segment, rppd_segment
     - One resistor ladder with taps, or two ladders interleaved segment
       by segment and joined as a divider
   * - layout/tile/mirror.tcl
     - pmos_unit or nmos_unit
     - Two or more devices of a current mirror in common centroid, in
       ABBA or ABAB order, in one or two rows
   * - layout/tile/pair.tcl
     - pmos_unit or nmos_unit
     - Two devices of a differential pair with alternating drain columns,
       in one row or in two rows in common centroid

A parameter list is a text file of key and value lines under
layout/params, read by layout/tile/parameters.tcl. A missing, repeated or
unknown key and a value of the wrong kind stop the build with the file,
the line and the key in the message.

2 Pass array
============

2.1 Arrangement
---------------

The pass array holds R rows of n pass fingers, with R and n odd. Every
second finger is mirrored, so neighbours share a contact column, and the
columns alternate between source and drain. The sense fingers sit in the
middle of the centre row. Each sense drain column is shared only with an
off finger, whose gate is tied to its own source column, so the sense
drain carries the current of its sense finger alone. Positions left over
once the main fingers are placed hold off fingers in pairs that are
point-symmetric about the centre finger, farthest from the centre first.
The main fingers are therefore point-symmetric about the centre, and their
centroid is the centroid of the sense fingers. Every row ends in an
end_dummy_pass stripe on each side.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Key
     - Kind
     - Meaning
   * - units
     - even integer of 2 or more
     - K, the number of main fingers
   * - sense
     - 1 or 2
     - Sense fingers, each on its own drain net
   * - rows
     - odd integer
     - Rows of the array

K must be even, because with the centre taken by a sense or off finger,
only an even number of main fingers can stand point-symmetric about it.

2.2 Wiring
----------

Each row carries a Metal2 drain strap 1.12 um wide over the drain columns,
with three Via1 cuts on each column, and a Metal2 source strap 3.32 um wide
over the source columns, with five cuts on each. The straps keep 0.24 um
apart, as rule Mn.e asks next to wide metal. Metal3 buses 2 um wide join
the straps of all rows at both ends of the array, the drain bus inside the
source bus. The gate straps are Metal1 and meet a Metal1 gate bus on the
left. The centre row's drain strap is split around the sense drain column,
which rises through its own Metal2 island and stacked vias to a Metal3 line
that leaves the array at its lower edge. A second sense finger leaves at
the upper edge.

The ports are listed below in their index order.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Net
   * - D
     - Metal3
     - Drain of the main fingers, VOUT in the regulator
   * - G
     - Metal1
     - Common gate
   * - S
     - Metal3
     - Common source, VIN in the regulator
   * - SENSE
     - Metal3
     - Drain of the first sense finger, the self-test copy
   * - TAIL
     - Metal3
     - Drain of the second sense finger, present with sense 2, the
       adaptive-tail copy

The fingers carry the n-well of their leaf and no tap. The guard ring of
the wrapper ties the well.

2.3 Check
---------

The centroid check of section 6 holds the centroid of the sense fingers to
that of the main fingers and holds an end dummy at both ends of every row.
The tiler names its fingers main, sense, off and end for that check.

3 Cap array
===========

The cap array places rows times columns mim_unit cells at a pitch of
6.6 um. Neighbouring units share the 0.6 um Metal5 margin of the bottom
plate and keep the 0.6 um MIM space of rule MIM.b. A TopMetal1 sheet over
all units joins the top plates, and the Metal5 of the units joins the
bottom plates. The parameters are rows and columns, each an integer of 1
or more. The ports are TOP on TopMetal1 and BOTTOM on a Metal5 strip along
the left margin, in that order, because LVS expects the top plate of a MIM
first. The schematic lists one cap_cmim line for each unit.

4 Resistor ladder
=================

4.1 Arrangement
---------------

A ladder stands its segments upright side by side, at a pitch of the
segment width plus 0.82 um. That space is the salicide block's 0.2 um
overhang on each body plus its 0.42 um space (Sal.b), and Magic merges
the salicide blocks of neighbours across it. Jumpers join the segments
alternately at their top and bottom heads into a serpentine. Two ladders
are interleaved segment by segment. Ladder A runs away from TOP, ladder B
runs back from the far end, and the two meet at the far end in a short
Metal1 join that carries MID, so TOP and BOTTOM sit at the same end. The
jumpers of A run on Metal2 at head level with Via1 on A's pads only, and
those of B on a Metal2 track beyond the heads, reached by Metal1 stubs. A
single ladder has its jumpers on Metal1 at head level. Each dummy segment
is shorted across its heads and tied to the ladder terminal next to it,
so no net floats.

The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Key
     - Kind
     - Meaning
   * - segment
     - rhigh_segment or rppd_segment
     - Unit segment
   * - ladders
     - 1 or 2
     - One ladder, or two interleaved and joined as a divider
   * - segments
     - integer of 1 or more
     - Segments in each ladder
   * - taps
     - rising junction indices joined by commas, or none
     - Junction k joins segment k and k + 1, counted from TOP. Only one
       ladder takes taps
   * - dummies
     - integer of 0 or more
     - Dummy segments at each end

A single ladder has the ports TOP, BOTTOM and TAP1 to TAPn in junction
order. A divider has TOP, MID and BOTTOM. The schematic lists one kit
resistor line for each segment, dummies included.

5 Mirror and pair
=================

5.1 Rows
--------

layout/tile/mirror.tcl and layout/tile/pair.tcl share their rows, wiring
and schematic writer in layout/tile/matched.tcl. Both place pmos_unit or
nmos_unit fingers in one or two rows and mirror every second finger, so
that neighbours share a contact column and the columns alternate between
source and drain. All sources are one net, S. A drain column between two
fingers serves one device, so a device's fingers stand in drain groups of
two, and a single finger stands only where a row ends on a drain column.
Each row ends on both sides in a full unit finger with its gate tied to S.
These end dummies give the outer active fingers the same diffusion and
poly neighbours as the inner ones. Where a row ends on a drain column the
dummy shares that drain, and where it ends on a source column every pin of
the dummy is on S. The schematic lists the dummies as devices.

Before it draws anything, the tiler counts the centroid of each device in
finger positions and rows and refuses a placement in which two centroids
differ. It also refuses a drain column that would join two devices.

5.2 Mirror
----------

The mirror tiler names its devices a, b, c and onward in the order of the
fingers list. Each device has its own drain and all share the gate G. The
parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Key
     - Kind
     - Meaning
   * - device
     - nmos or pmos
     - Unit finger, nmos_unit (2/20) or pmos_unit (5/2)
   * - fingers
     - integers of 1 or more joined by commas
     - Fingers of each device, two devices or more. Each row holds an equal
       share of every device
   * - order
     - abba or abab
     - Placement along a row, described below
   * - rows
     - 1 or 2
     - Number of rows

In ABBA order every row is mirror symmetric about its middle, and the rows
are alike. The tiler first ends the row on source columns, which needs an
even share of every device and at most one device with an odd number of
drain groups, placed in the middle. Otherwise it ends the row on the outer
fingers of one device, one at each end. In ABAB order the drain groups of
each device are spread evenly along the row, and the odd finger of up to
two devices stands alone at a row end. A second row is the first turned
end for end, so the two rows are point symmetric. ABAB in one row holds a
common centroid only where its pattern happens to be symmetric, and 1:1
in one ABAB row is refused.

The NMOS unit's 2 um of diffusion holds three drain straps at most, so an
NMOS mirror can have three devices in a row. The PMOS unit holds nine.

5.3 Pair
--------

The pair tiler has the devices a and b with their own drains and gates.
Its parameters are device (nmos or pmos), fingers (an integer of 1 or more
for each device) and rows (1 or 2). The drain columns of a row alternate
between a and b, starting and ending with a single finger of a, which
gives the pattern a, b b, a a, b b and so on. In two rows the second row
starts with b. One row needs an even finger count to be symmetric, and two
rows need an even count to share the fingers equally.

5.4 Wiring
----------

Each row has a Metal1 source rail 0.30 um wide below the contact columns,
one Metal2 drain strap 0.30 um wide for each device across the diffusion,
and the gate straps above the gate pads. The first gate net runs on
Metal1, reached by stubs from the pads. The pair's second gate net runs on
Metal2 above it, reached through Via1 on the pads. Every strap runs left to
a Metal3 line 0.40 um wide of its own net. These lines stand in a bank at
the left of the rows, 0.24 um apart, and hold the ports. The ports are
listed below in their index order.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Tiler
     - Port
     - Net
   * - mirror
     - DA, DB and on
     - Drain of device a, b and on
   * - mirror
     - G
     - Common gate
   * - mirror
     - S
     - Common source, also the gate and source of the end dummies
   * - pair
     - DA, DB
     - Drains of a and b
   * - pair
     - GA, GB
     - Gates of a and b
   * - pair
     - S
     - Common source, also the gate and source of the end dummies

The PMOS fingers carry the n-well of their leaf and no tap, and the n-tap
ring of the wrapper ties the well. The mirror tiler does not join the
drain of a reference device to G, so the block above chooses which device
is the diode, with or without a cascode.

6 Centroid check
================

6.1 Rules
---------

layout/check/centroid.tcl judges every matched cell, the pass array as well
as the common-centroid mirrors and interdigitated pairs. It reads the built
cell with the .mag parser of layout/check/ring.tcl and sorts the instances
of the top cell by the role in their names. A name is the role in
lowercase letters, an underscore and any rest, and an instance whose name
has another form is ignored. The roles are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Role
     - Meaning
     - Names used by the tilers
   * - end
     - End dummy
     - end_N in the pass array, mirror and pair tilers
   * - off
     - Filler finger that belongs to no device and stands in its row
     - off_N in the pass array
   * - any other
     - One device
     - main and sense in the pass array, a, b, c and onward in the
       mirror, a and b in the pair

The centroid of a device is the mean of the bounding-box centres of its
fingers, with wells and markers left out of the boxes. The centroids of
every pair of devices must differ by less than one grid step of 0.005 um,
in x and in y alike. A device moved as a whole by one grid step therefore
breaks the rule. One finger of a four-finger device moved by one grid step
moves its centroid by a quarter step and holds. The differences are taken
in whole picometres, so that no rounding decides a case at the boundary.

The fingers of the devices and the off fingers form rows, one row for each
set of fingers whose boxes overlap in y. The pitch of a row is the spacing
that neighbouring fingers have most often, the least of those when several
tie, so that one misplaced finger in a long row does not change it. Each
row needs an end dummy one pitch past its outermost finger on either side.

6.2 Results
-----------

The check prints one line and exits with one of the codes below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Exit
     - Line
     - Meaning
   * - 0
     - centroid holds: CELL, 2 a and 2 b fingers in 1 row
     - Every rule holds. Each device is named with its finger count, in
       sort order.
   * - 1
     - centroid broken: CELL, RULE, and RULE
     - At least one rule is broken. Every broken rule is named, the rows
       first.
   * - 2
     - centroid check failed: REASON
     - The check cannot decide, and the cell is not passed.

A row without its end dummy reads "row 2 (y = 7.015 um) has no end dummy
on its left", with the rows counted from 1 at the bottom. Two devices
whose centroids differ read "centroid of sense is off that of main by
(0.8900, 0.0000) um". The earlier name in sort order comes second in the
sentence, and the offset is the later device's centroid less the earlier
one's.

The check cannot decide on a missing file, a garbled .mag, a missing
subcell, an arrayed instance, a wrong command line, a cell with fewer than
two devices, or a row with no two fingers apart in x, which gives no
pitch.

6.3 Use
-------

The command line is ``tclsh layout/check/centroid.tcl ?-path DIR ...?
CELL.mag``. Each -path adds a folder that is searched for subcells before
the folder of the cell. `make check-centroid` runs the check on each cell
of CENTROID_CELLS in the Makefile, which holds the pass array, the three
mirrors and the pair of section 7, and `make test` runs that target after
the layout build. tests/matched.test runs it on the mirrors and the pair
that it builds.

6.4 Short rows
--------------

In a row of three or four fingers, an inner finger moved off its pitch in
x leaves no spacing more common than another. The least spacing then
becomes the pitch, and the check reports both end dummies of that row as
missing, although they stand where they were placed. Such a cell is
reported broken on its row even where its centroids hold. In rows of five
fingers or more one moved finger leaves the pitch unchanged.

7 Signed-off test instances
===========================

Each tiler is signed off on test instances, each wrapped in its guard ring
by layout/tile/guard_ring.tcl, whose ring net B is the last port. The
table below gives their parameters and the figures of the sign-off run of
`make test` recorded as run B in doc/runtime.rst, where drc, lvs and pex
passed on every instance. The wiring capacitance is the total that the
extraction reports, without wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 14 12 12

   * - Cell
     - Parameters
     - Ring
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - pass_k100_ring
     - units 100, sense 1, rows 5
     - n-tap
     - 32.08 x 28.68
     - 920.05
     - 176.08
   * - cap_2p_ring
     - rows 6, columns 6
     - p-tap
     - 42.94 x 42.94
     - 1843.84
     - 35.28
   * - divider_rhigh_ring
     - rhigh_segment, 2 ladders of 26, no taps, 1 dummy
     - p-tap
     - 132.70 x 15.06
     - 1998.46
     - 185.88
   * - ladder_rppd_ring
     - rppd_segment, 1 ladder of 6, taps 2 and 4, 1 dummy
     - p-tap
     - 24.58 x 13.70
     - 336.75
     - 29.73
   * - mirror_n1x1_ring
     - nmos, fingers 2,2, abab, rows 2
     - p-tap
     - 87.82 x 9.62
     - 844.83
     - 101.32
   * - mirror_n1x4_ring
     - nmos, fingers 2,8, abba, rows 1
     - p-tap
     - 251.02 x 6.22
     - 1561.34
     - 157.10
   * - mirror_p1x1_ring
     - pmos, fingers 2,2, abba, rows 1
     - n-tap
     - 21.20 x 9.64
     - 204.37
     - 22.03
   * - pair_p_ring
     - pmos, fingers 2, rows 2
     - n-tap
     - 17.12 x 17.12
     - 293.09
     - 36.25

The pass array places its 105 positions as 5 rows of 21, which holds the
100 main fingers, the sense finger, the two off fingers beside it and one
pair of spare off fingers at opposite corners. The divider holds 416 um2 of
rhigh body in each half, above the 400 um2 that the matching of makhv
architecture, section 4.2, asks for. Of the divider's wiring capacitance,
the larger part sits on the resistor body nodes that Magic's extraction
creates.

The mirrors and the pair are the devices of makhv architecture, sections
4.4 and 5.2. mirror_n1x1_ring and mirror_n1x4_ring are built from 4/20
NMOS devices, the OTA loads and a 1:4 copy of one. mirror_p1x1_ring and
pair_p_ring are built from 10/2 PMOS devices. The patterns are listed
below, a row a line from the bottom, each letter one finger between the
end dummies.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Rows
     - Row ends
   * - mirror_n1x1_ring
     - a b, then b a
     - drains of a and b
   * - mirror_n1x4_ring
     - b b b b a a b b b b
     - sources
   * - mirror_p1x1_ring
     - a b b a
     - drains of a
   * - pair_p_ring
     - a b, then b a
     - drains of a and b

mirror_n1x4_ring is one row of 251 um, because a single drain group of a
cannot be shared by two rows. A 1:4 mirror of 8/20 devices could stand in
two rows.

8 Values of the passive instances
=================================

`make study-passives` simulates the netlists that signoff extracts, at the
typical corner of the kit's models and 27 C, with bench/study/passives.sp.
The table below holds its figures from the run after the sign-off run of
section 7, beside a hand value from the unit data of doc/leaf_cells.rst.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - Figure
     - Simulated
     - Hand value
     - Hand value from
   * - cap_2p_ring, TOP to BOTTOM
     - 1.997 pF
     - 1.979 pF
     - 36 units of 54 fF of area and 0.96 fF of edge
   * - divider_rhigh_ring, each half
     - 235.2 kohm
     - 221.0 kohm
     - 26 segments of 6.25 squares at 1360 ohm
   * - divider_rhigh_ring, MID over TOP
     - 0.5000
     - 0.5
     - equal halves
   * - ladder_rppd_ring, TOP to BOTTOM
     - 7.963 kohm
     - 7.80 kohm
     - 6 segments of 5 squares at 260 ohm
   * - ladder_rppd_ring, TAP1 and TAP2 over TOP
     - 0.6667 and 0.3333
     - 4/6 and 2/6
     - segments below each tap

The capacitance lies 0.9 % above the hand value, by about the wiring
capacitance on TOP. The rhigh halves lie 6 % above theirs, because the
kit's model narrows the body and adds the resistance of the heads. The
rppd ladder lies 2 % above. No mismatch was simulated, so the ratio of
the divider says nothing yet of its matching.

9 Planted faults
================

signoff applies each planted fault to a copy of the project, rebuilds the
layout and runs the named check. tests/faults/pass_spacing_cut.patch cuts
the finger pitch of the pass-array tiler by 0.05 um, which brings the gate
within 0.11 um of the contact columns. drc catches it on pass_k100_ring
under rule Cnt.f. tests/faults/matched_finger_shifted.patch places every
finger of device b of the mirrors and the pair one grid step to the right,
just past the limit of the centroid check. `make check-centroid` reports
"centroid broken" on all four cells.

10 Known behaviour of the build
===============================

Magic drops the pSD of a resistor leaf when it writes the same leaf to GDS
a second time in one run. The resistor is then no device for Magic's
extraction, LVS finds none, and the kit's DRC deck, which sees no resistor
either, stays quiet. layout/build.tcl therefore reads the passive leaves
afresh before each GDS write that holds them.
