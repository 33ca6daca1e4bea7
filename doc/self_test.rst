=========================
makhv self-test path
=========================

1 Design
========

The self-test path drives the PASS pin of `ldo`. It follows the mirror
current sensor of Contribution to the Built In Self Test for RF VCOs,
section I.3.1, with the sense drain regulated so that the copy does not
depend on the drain voltage. PASS is high only while the load current
and VOUT both sit inside their windows of makhv architecture, section 3.
The path takes no clock and no enable and is read in DC.

The path is made of the parts below. The sizing script sizes each and
writes it into the schematic build/sizing/ldo.spice.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - Circuit
     - Devices
   * - Sense unit
     - One pass unit at the centroid of the array, gate on the pass gate,
       carrying 1/K of the main units' current
     - sense_test
   * - Sense cascode
     - PMOS common gate from the sense drain to the sense resistor, in
       its own n-well tied to its source (sense_drain)
     - sense_cascode
   * - Sense amplifier
     - PMOS pair with NMOS mirror load, inputs on the sense drain and on
       VOUT, output on the cascode gate, two MIM units on that gate
     - sense_amp_*, sense_filter*
   * - Sense resistor
     - rppd segments from sense_level to GND
     - sense_resistor*
   * - Window ladder
     - rhigh segments from VOUT to GND with four taps
     - ladder*
   * - Comparators
     - Four alike, each a PMOS pair over an NMOS mirror and an NMOS
       switch against a PMOS pull-up, with the good line high in a good
       part
     - ilo_*, ihi_*, vlo_*, vhi_*
   * - Flag logic and driver
     - Four-input NAND of the good lines and a push-pull inverter at VIN
     - flag_*

The comparators compare the nets listed below. Each names first the
input that is the higher one in a good part.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - Comparator
     - Higher in a good part
     - Lower in a good part
     - Reads good while
   * - ilo
     - sense_level
     - ladder_ilo
     - the load current is above the low trip
   * - ihi
     - ladder_ihi
     - sense_level
     - the load current is below the high trip
   * - vlo
     - ladder_vlo
     - VREF
     - VOUT is above the low trip
   * - vhi
     - VREF
     - ladder_vhi
     - VOUT is below the high trip

The current thresholds come from taps of the same ladder as the VOUT
thresholds, because VREF is a gate input only and can feed no divider.
VOUT sits at twice VREF within 24 mV, so these taps move the current
trips by at most 2 %. Every PMOS of the path has its well on VIN except
the sense cascode, whose source sits near 1.2 V (makhv architecture,
finding 3).

2 Sizing
========

The sizing script derives the path from the trip points of the sizing
inputs, 2.5 and 7.5 mA and 1.14 and 1.26 V, in the order below. Every
figure in this section comes from run S2, `make netlist` at commit
565c738.

1. K stays at the 90 main units that the pass drive needs (doc/sizing.rst,
   section 5). The sense current is then 1/90 of the main units'
   current, 55.6 uA at the 5 mA sort condition.
2. The window ladder starts at the segment count that draws 1.5 uA at tt
   and moves by up to eight segments to the count at which both VOUT
   trips fall closest to 1.14 and 1.26 V. With 80 segments, taps at 42
   and 38 segments from GND trip at 1.1429 and 1.2632 V.
3. The sense resistor is tried at one to eight rppd segments. For each,
   the current taps are the ladder taps nearest to the sense voltage at
   2.5 and 7.5 mA, and the count whose two current trips at tt fall
   closest to their nominal values is kept, provided that a cascode can
   be sized for it.
4. The cascode gets the fewest fingers, from eight, that keep it and the
   sense amplifier's output sink 0.1 V above Vdsat at every sizing
   corner with the load at 12 mA. That load lies above the 9.6 mA test
   point, so the sense path is still in regulation where the current
   window must read FAIL.

The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Element
     - Size
     - Value at tt
   * - Sense resistor, rppd 2/10 um
     - 4 segments
     - 5.31 kohm
   * - Window ladder, rhigh 1.6/10 um
     - 80 segments
     - 723.8 kohm, 1.66 uA at 1.2 V
   * - Taps ilo, ihi, vhi, vlo
     - 10, 30, 38, 42 segments from GND
     - 0.150, 0.450, 0.570, 0.630 V at 1.2 V
   * - Sense cascode, sg13_hv_pmos 5/0.5 um
     - 22 fingers, 110 um
     - gate at 0.407 V with 0.708 V on the resistor at 12 mA
   * - Sense amplifier
     - tail 5/5, pair 5/2 each, loads 2/10 each
     - tail 0.86 uA
   * - Sense amplifier filter, cap_cmim 6/6 um
     - 2 units
     - 0.110 pF
   * - Each comparator
     - tail 5/5, pair 10/5 each, loads 2/20 each, switch 5/0.5,
       pull-up 5/5
     - tail 0.86 uA
   * - NAND
     - four 5/0.5 NMOS in series, four 5/0.5 PMOS in parallel
     - no static current
   * - PASS driver
     - 10/0.5 PMOS, 5/0.5 NMOS
     - no static current

At 0.1 mA the low current comparator reads bad, so its pull-up draws and
the other three do not. The path's share of the quiescent current at
0.1 mA is given below with the whole predicted Iq. The sizing script
holds the whole against the 40 uA of its own budget.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Self-test path (uA)
     - Whole Iq (uA)
   * - tt
     - 7.98
     - 31.10
   * - ss_cold
     - 6.98
     - 27.51
   * - ss_hot
     - 7.39
     - 28.79
   * - ff_hot
     - 9.42
     - 35.84
   * - ff_hot_low
     - 9.41
     - 35.40

At tt the share is the sense current of 1.15 uA, the sense amplifier's
0.86 uA, the ladder's 1.66 uA, 3.45 uA in the four comparator tails and
0.86 uA in the one pull-up.

3 Predicted trip points
=======================

The script predicts each trip by hand at every sizing corner. A current
trip is K times the tap voltage over the sense resistor, less the
divider and ladder currents that the main units carry beside the load.
A VOUT trip is VREF times the ladder count over its tap. The 3 sigma
spread adds the comparator offset from its pair and loads, the ladder
ratio at its tap, and for the current trips the copy error of the single
sense unit, each from the kit's mismatch coefficients. The script stops
when a trip with its 3 sigma spread leaves the test points of its row.
Run S2 predicted the trips below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Low current (mA)
     - High current (mA)
     - Low VOUT (V)
     - High VOUT (V)
   * - tt
     - 2.539 ± 0.110
     - 7.625 ± 0.268
     - 1.1429 ± 0.0085
     - 1.2632 ± 0.0097
   * - ss_cold
     - 2.333 ± 0.105
     - 7.004 ± 0.258
     - 1.1429 ± 0.0086
     - 1.2632 ± 0.0098
   * - ss_hot
     - 2.292 ± 0.093
     - 6.882 ± 0.217
     - 1.1429 ± 0.0083
     - 1.2632 ± 0.0095
   * - ff_hot
     - 2.786 ± 0.116
     - 8.368 ± 0.282
     - 1.1429 ± 0.0084
     - 1.2632 ± 0.0095
   * - ff_hot_low
     - 2.786 ± 0.115
     - 8.368 ± 0.281
     - 1.1429 ± 0.0083
     - 1.2632 ± 0.0095

The current trips follow the rppd sheet resistance, which is 10 % high
at wcs and low at bcs. The VOUT trips do not move with the corner in the
hand model, which leaves out the comparators' systematic offset.

4 Flag bench
============

bench/flag.sp instantiates `ldo` with an ideal 0.6 V VREF and VIN at the
corner's supply. The load is a current source behind a zero-volt source.
A linear controlled source between VOUT and SENSE ties them at a gain of
0, and at a gain of 1 holds VOUT at a test level whatever point the loop
regulates SENSE to (makhv architecture, finding 6). A 1 ohm resistor
from VOUT to GND stands in for the hard short. The design ratio K comes
from build/sizing/ldo_bench.spice, which the sizing script writes.

The bench runs four dc sweeps and one operating point, listed below. Each
sweep point starts from the solution of the point before. An operating
point from scratch took 0.5 to 1 s at the cold corners, and the
bisection of 40 such points made one run take about 30 s, against about
6 s for the sweeps.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Run
     - Step
     - Cases read at its points
   * - Load 0.5 to 12 mA and back, VOUT tied to SENSE
     - 20 uA
     - healthy at 5 mA, shorted load at 10 mA, 1.6, 3.4, 5.4 and 9.6 mA
   * - Operating point, 5 mA, 1 ohm from VOUT to GND
     -
     - hard short
   * - VOUT forced 1.08 to 1.32 V and back, 5 mA
     - 0.5 mV
     - 1.12, 1.16, 1.24 and 1.28 V

bench/flag.tcl reads the tables that the deck writes and prints the
figures below. PASS reads PASS above 90 % of VIN and FAIL below 10 %, and
a level between the two is a wrong case.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - healthy_pass
     - 1 when the healthy part reads PASS
   * - short_fail
     - 1 when both the 10 mA load and the hard short read FAIL
   * - iwindow_ok, vwindow_ok
     - 1 when all four test points of the window read right
   * - cases_right
     - right cases of the ten, the short case counting once
   * - vout_reached_1v12 and the three others
     - VOUT that each forced case reached
   * - trip_ilo_ma, trip_ihi_ma, trip_vlo_v, trip_vhi_v
     - crossing of PASS through half of VIN, interpolated between sweep
       points, mean of the sweeps up and down
   * - trip_ilo_gap_ma and the three others
     - distance between the crossings up and down
   * - sense_err_pct
     - magnitude of K times the sense current over the load current,
       less one, at 5 mA, in percent

A trip outside its sweep is printed at the end beyond which it lies, so
that it fails its row. PASS crossing half of VIN twice in the same sense,
a missing or garbled table or case, a case read more than 1e-4 of its
drive away from its test point, and a drive that does not move the way
its sweep runs each fail the run. The sense current is read from the
sense cascode by its schematic device name. An extracted netlist
renumbers its devices, so that probe must move to a labelled net before
the bench runs on the layout. bench/defaults.spice, which every bench
includes, adds 1 Tohm from every node to GND, 1.2 pA at 1.2 V, because
without it the sweep down from 1.32 V found no operating point at tt.

5 Figures on the schematic
==========================

Run F is `signoff sim signoff/ldo.toml flag` on the schematic of commit
565c738, at the ten corners and with 30 mismatch samples at tt, ss_cold
and ff_hot. It took 4 min 54 s on two cores. Every case read right at
every corner, each forced case reached its level within the 5 uV that
the reader prints, and at every corner each trip read the same in the
sweeps up and down. Its trips are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 18

   * - Corner
     - Low (mA)
     - High (mA)
     - Low (V)
     - High (V)
     - Sense error (%)
   * - tt
     - 2.55
     - 7.61
     - 1.1433
     - 1.2628
     - 0.072
   * - ss_cold
     - 2.33
     - 6.99
     - 1.1433
     - 1.2628
     - 0.048
   * - ss_hot
     - 2.29
     - 6.87
     - 1.1433
     - 1.2628
     - 0.065
   * - ff_hot_low
     - 2.79
     - 8.35
     - 1.1438
     - 1.2623
     - 0.110
   * - ff_hot
     - 2.79
     - 8.35
     - 1.1438
     - 1.2623
     - 0.109
   * - ff_cold
     - 2.83
     - 8.49
     - 1.1433
     - 1.2628
     - 0.081
   * - ss_fastpassives
     - 2.83
     - 8.49
     - 1.1433
     - 1.2628
     - 0.081
   * - ff_slowpassives
     - 2.29
     - 6.87
     - 1.1438
     - 1.2628
     - 0.066
   * - sf_cold
     - 2.57
     - 7.67
     - 1.1433
     - 1.2628
     - 0.061
   * - fs_hot
     - 2.51
     - 7.53
     - 1.1433
     - 1.2628
     - 0.082

The rows are judged in the table below. Every flag row is met on the
schematic, and the rows stay in signoff/pending because the block has no
layout.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Row
     - Limit
     - Run F
   * - flag_healthy, flag_short, flag_iwindow, flag_vwindow
     - 1
     - 1 at every corner
   * - flag_trip_ilo
     - 1.6 to 3.4 mA
     - 2.29 to 2.83 mA
   * - flag_trip_ihi
     - 5.4 to 9.6 mA
     - 6.87 to 8.49 mA
   * - flag_trip_vlo
     - 1.12 to 1.16 V
     - 1.1433 to 1.1438 V
   * - flag_trip_vhi
     - 1.24 to 1.28 V
     - 1.2623 to 1.2628 V
   * - flag_trip_ilo_mc
     - 1.6 to 3.4 mA at 3 sigma
     - 2.15 to 2.98 mA
   * - flag_trip_ihi_mc
     - 5.4 to 9.6 mA at 3 sigma
     - 6.65 to 8.66 mA
   * - flag_trip_vlo_mc
     - 1.12 to 1.16 V at 3 sigma
     - 1.1348 to 1.1503 V
   * - flag_trip_vhi_mc
     - 1.24 to 1.28 V at 3 sigma
     - 1.2524 to 1.2717 V
   * - sense_error, stretch
     - at most 10 %
     - 0.048 to 0.110 %

The 3 sigma spread of the VOUT trips in run F, 7.5 to 9.6 mV, lies within
the 8.3 to 9.8 mV that run S2 predicted. The sense error stays near
0.1 % because the sense amplifier holds the sense drain within 1 mV of
VOUT, so the sense unit and the main units see the same drain voltage.

6 Checks of the figures
=======================

tests/sizing.test holds the predicted trips of run S2 against the flag
bench at tt. Each current trip must lie within 5 % of the bench and each
VOUT trip within 2 mV. The run at commit 565c738 printed the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Trip at tt
     - Predicted
     - Flag bench
   * - Low current
     - 2.539 mA
     - 2.55 mA
   * - High current
     - 7.625 mA
     - 7.61 mA
   * - Low VOUT
     - 1.1429 V
     - 1.1433 V
   * - High VOUT
     - 1.2632 V
     - 1.2628 V

tests/flag.test runs the bench on a stand-in of ideal elements whose
trips, sense copy and VOUT forcing are known by hand. It holds the ten
cases, the count of nine when a patch to a scratch copy of the stand-in
forces one case wrong, a failed run when a patch to a scratch copy of
the deck reads a case away from its test point, the VOUT reached within
1 mV, also with SENSE
regulated to 1.22 V, each trip within half a sweep step, the sweeps up
and down against each other, and the sense error against its hand
value. It also runs the reader on hand-made case and sweep tables, with
each case just past each limit of the reader and each garbled or missing
input.

Run G is bench/study/sense_settle.sp, the load step of the load-step
bench read at the sense path, through bench/corners.tcl on the schematic
of commit 565c738 at tt, at ss with wcs passives at 3.0 V and -40 and
85 C, and at ff with bcs passives at 3.6 V and 85 C. Over the 2 us that
end each level, the sense drain stayed 0.1 to 1.0 mV from VOUT and moved
by less than 10 uV, and the cascode gate moved by at most 0.11 mV.
No ringing of the sense loop was left.

7 Planted fault
===============

The fault sense_ratio_halved is a patch, tests/faults/sense_ratio_halved.patch,
that doubles the main units after the sizing script has derived the
sense resistor and the taps. The sense unit then copies 1/180 of the
load, a 10 mA short reads like 5 mA, and the short case must read
wrong. signoff applies it to a copy, rebuilds the netlist, and simulates
the row flag_short alone. It caught the fault in run D2 of
doc/sizing.rst, section 8. In a run of the patched netlist through
bench/corners.tcl at tt and at ss with wcs passives, 3.0 V and -40 C,
short_fail read 0 at both, the low current trip moved to 5.09 and
4.67 mA, and the high trip left the sweep above 12 mA.

8 Known limits
==============

The trips are found by sweeps and not by bisection of separate
operating points, for the runtime given in section 4. The resolution is
20 uA and 0.5 mV, which the interpolation between points improves.

The reader does not check that a sweep covers its whole range. ngspice
stops a sweep only on an error, which voids the run, but a table cut
short with PASS high at its end would put a trip at that end.

The comparators have no hysteresis. A DC probe at a load or VOUT within
a fraction of a millivolt of a trip could read an undecided level, which
the bench counts as a wrong case.

The sense current probe and the start-up switch probe are the two
schematic-only probes of the benches.
