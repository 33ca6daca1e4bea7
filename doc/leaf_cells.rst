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
     - 4.09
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

6 Test cells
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

The ports of every test cell are D, G, S and B, in that order. The wiring
capacitance is the total that the sign-off extraction reports for the
cell, without wire resistance.
