=====================
makhv leaf cells
=====================

1 Design
========

The leaf cells are the hand-drawn pieces that every makhv block is tiled
from. Each is one .mag file under layout/leaf, painted with Magic's layers
of the ihp-sg13g2 tech file on its 0.005 um internal grid. No kit cell and
no kit device generator is used. The transistor leaves use the 3.3 V
thick-oxide devices, sg13_hv_pmos and sg13_hv_nmos.

2 Transistor leaves
===================

Each unit finger has one gate between a source and a drain contact
column, and is mirror symmetric about the centre of its gate pad, which is
also its origin. A row places every second finger mirrored, so that two
neighbours share a contact column. The gate pad sits above the
diffusion, and the Metal1 columns stop short of it, so that the row tiler
runs a gate strap above and a source rail below. The table below lists
the unit fingers.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 14 14 22

   * - Cell
     - Device
     - W (um)
     - L (um)
     - Size (um)
     - Gate pitch (um)
     - Pins
   * - pmos_unit_pass
     - sg13_hv_pmos
     - 4
     - 0.45
     - 2.43 x 5.24
     - 0.89
     - D, G, S on Metal1
   * - pmos_unit
     - sg13_hv_pmos
     - 5
     - 2
     - 3.98 x 6.24
     - 2.44
     - D, G, S on Metal1
   * - nmos_unit
     - sg13_hv_nmos
     - 2
     - 20
     - 20.74 x 2.55
     - 20.44
     - D, G, S on Metal1

pmos_unit is 5/2 so that two fingers make the 10/2 PMOS pair whose
mismatch of 1.0 % at 5 uA the plan's kit runs measured. nmos_unit is 2/20
so that two fingers make the 4/20 OTA sinks that brought their share of
the VOUT offset down to 5.0 mV in the plan's 30-sample Monte Carlo.

The PMOS leaves carry their own n-well, 0.62 um past the diffusion
(NW.c1), and no well tie. The n-tap ring of the guard-ring wrapper ties
the well. The NMOS leaf sits in the substrate, tied by the p-tap ring.
Each contact column holds one Cont per 0.34 um, at least 0.07 um inside
the diffusion on every side (Cnt.c), and the gate leaves 0.14 um to the
column, above the 0.11 um of Cnt.f, so that a poly-only dummy at the next
gate position stays 0.07 um from the diffusion.

3 End dummies
=============

An end dummy is a gate stripe of the unit's length and height at the next
gate position past each end of a row. It does not cross the diffusion,
so it forms no device. Its pad is a Poly contact with a Metal1 tab, which
the row tiler ties to the source rail. The table below lists the dummies.

.. list-table::
   :header-rows: 1
   :widths: 20 22 16 16 26

   * - Cell
     - Closes rows of
     - Width (um)
     - Size (um)
     - Pins
   * - end_dummy_pass
     - pmos_unit_pass
     - 0.45
     - 0.45 x 4.55
     - G on Metal1
   * - end_dummy_pmos
     - pmos_unit
     - 2
     - 2.00 x 5.55
     - G on Metal1
   * - end_dummy_nmos
     - nmos_unit
     - 20
     - 20.00 x 2.55
     - G on Metal1

The gate stripes close the rows of the leaf test cells and of the pass
array. The mirror and pair tilers close their rows with a full pmos_unit
or nmos_unit finger instead, whose gate they tie to the source net, so
that the outer active fingers share diffusion with a neighbour as the
inner ones do. Section 5 of the tiled-cell datasheet describes them.

4 Via stack
===========

via_stack joins Metal1 to Metal5 through a 2 by 2 array of cuts at each
of Via1 to Via4, inside 0.72 um squares of every metal. It measures
0.72 x 0.72 um and has one pin, A, labelled on Metal1 and on Metal5.

5 Guard-ring pieces
===================

The ring pieces are tap strips of 0.46 um width with one row of Cont
along their middle and Metal1 over the whole strip. The guard-ring tiler
in layout/tile/guard_ring.tcl places corners at the four corners and edge
pieces at a 0.68 um pitch along each side, the side pieces turned by 90
degrees. The n-tap pieces carry an n-well 0.62 um past the tap (NW.e1).
The pieces carry no label, and the tiler adds the ring's net as a port on
the first corner. The table below lists the pieces.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - Cell
     - Tap
     - Size (um)
     - Content
   * - ring_corner_ptap
     - p+ in substrate
     - 0.46 x 0.46
     - hvptap with one Cont, Metal1
   * - ring_edge_ptap
     - p+ in substrate
     - 0.68 x 0.46
     - hvptap with two Cont, Metal1
   * - ring_corner_ntap
     - n+ in n-well
     - 1.70 x 1.70
     - hvntap with one Cont, Metal1, n-well
   * - ring_edge_ntap
     - n+ in n-well
     - 1.92 x 1.70
     - hvntap with two Cont, Metal1, n-well

6 Passive leaves
================

The passive leaves are the unit cells of the compensation and feed-forward
capacitors, the feedback divider, the VOUT ladder and the sense resistor.
Each resistor segment is a straight body between two poly heads, and each
head carries one row of Cont exactly 0.2 um from the body, because rules
Rhi.d and Rppd.c fix the salicide block to contact space at 0.2 um both
ways. The table below lists the passive leaves.

.. list-table::
   :header-rows: 1
   :widths: 18 14 20 14 34

   * - Cell
     - Device
     - Body (um)
     - Size (um)
     - Pins
   * - mim_unit
     - cap_cmim
     - 6 x 6
     - 7.20 x 7.20
     - TOP on TopMetal1, BOTTOM on Metal5
   * - rhigh_segment
     - rhigh
     - 1.6 wide, 10 long
     - 1.60 x 10.86
     - A at the bottom head, Z at the top head, on Metal1
   * - rppd_segment
     - rppd
     - 2 wide, 10 long
     - 2.00 x 10.86
     - A at the bottom head, Z at the top head, on Metal1

mim_unit holds a 4 by 4 array of top-plate contacts. The kit draws these
contacts of cap_cmim on its Vmim layer (129/0), and Magic's mimcc type
writes the same layer. The Metal5 bottom plate reaches 0.6 um past the MIM
on every side (MIM.c), so that units at a pitch of 6.6 um share it and keep
the 0.6 um MIM space of rule MIM.b. A unit holds 54 fF of area capacitance
and about 1 fF along its edges at the typical corner of the kit's model.

rhigh_segment is 1.6 um wide so that 25 segments, or about 220 kohm, hold
the 400 um2 of body that one half of the feedback divider needs for its
matching (makhv architecture, section 4.2). Its 6.25 squares give about
8.5 kohm at the typical sheet resistance. rppd_segment is 2 um wide, which
keeps the width error of the sense resistor small, and gives about 1.3
kohm.

7 Resistor layers in the GDS
============================

Magic writes rhigh and rppd without the EXTBlock layer (111/0) and rhigh
without the nSD layer (7/0), and the kit's decks recognise neither resistor
without them. The build therefore runs layout/gds_layers.py, a KLayout
Python step, on every GDS file it writes. For each cell that holds PolyRes
(128/0) in its own shapes, the step reads the resistor type from the cell's
.mag source and adds EXTBlock, and for rhigh also nSD, over the resistor's
GatPoly and PolyRes grown by 0.18 um (Rhi.c, Rhi.e and Rppd.d). This is the
outline of the pSD that Magic writes over the same resistor, so rule Rhi.b
finds pSD and nSD identical. The step stops with an error when a cell with
a resistor has no .mag source, when the source names both types or none,
and when a cell already carries one of the added layers.

8 Test cells
============

The build in layout/build.tcl puts each unit finger between its two end
dummies with layout/tile/finger_row.tcl, wraps the row in a guard ring at
the rule spacing and writes the GDS under build/gds. The via stack sits on
the gate strap of nmos_unit_ring, so that it is checked in a cell that LVS
can match. signoff judges the three cells against the schematics in
layout/schematic, and the ring check of layout/check/ring.tcl finds each
ring closed. The table below gives the cells as built in the sign-off run
of `make test` recorded in doc/runtime.rst.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 16 32

   * - Cell
     - Ring
     - Size (um)
     - Wiring (fF)
     - Sign-off
   * - pmos_unit_pass_ring
     - n-tap, tied to B
     - 5.56 x 8.28
     - 3.96
     - drc, lvs and pex pass
   * - pmos_unit_ring
     - n-tap, tied to B
     - 10.32 x 9.64
     - 7.08
     - drc, lvs and pex pass
   * - nmos_unit_ring
     - p-tap, tied to B
     - 64.02 x 6.22
     - 24.95
     - drc, lvs and pex pass

The ports of every test cell are D, G, S and B, in that order. The
passive leaves are signed off inside the tiled test instances of
doc/tiled_cells.rst. The wiring
capacitance is the total that the sign-off extraction reports for the
cell, without wire resistance.
