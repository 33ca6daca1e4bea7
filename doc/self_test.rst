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
corner's supply. The load is the compliant sink of the bench defaults,
which draws the voltage of its drive source in amperes while VOUT sits
above 30 mV and nothing at or below ground, so that no operating point
can hold VOUT below ground with the pass device off (Design review of
the plan, finding 32). Its drive source sits at 0.005 V for the 5 mA
sort load, and a zero-volt source in series reads the load current. A
linear controlled source between VOUT and SENSE ties them at a gain of
0, and at a gain of 1 holds VOUT at a test level whatever point the loop
regulates SENSE to (makhv architecture, finding 6). A 1 ohm resistor from VOUT to GND
stands in for the hard short. The design ratio K comes from
build/sizing/ldo_bench.spice, which the sizing script writes.

Every dc or op command of ngspice starts from an operating point of its
own, several hundred Newton iterations of gmin stepping, while each
further point of a sweep starts from the point before and costs a few.
The bench therefore runs three dc sweeps and one operating point, listed
below. The cases are read at points of two coarse sweeps, and a third
run sweeps legs up and down through a window around each trip in fine
steps. Each window spans the two coarse points around the trip and two
fine steps beyond them, 29 fine steps in all.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Run
     - Step
     - Read at its points
   * - Load 0.5 to 12 mA, VOUT tied to SENSE
     - 50 uA
     - healthy at 5 mA, shorted load at 10 mA, 1.6, 3.4, 5.4 and 9.6 mA,
       sense current at 5 mA, windows of the two load trips
   * - Operating point, 5 mA, 1 ohm from VOUT to GND
     -
     - hard short
   * - VOUT forced 1.08 to 1.32 V, 5 mA
     - 5 mV
     - 1.12, 1.16, 1.24 and 1.28 V, windows of the two VOUT trips
   * - Fine legs, VOUT forced
     - 2 uA and 0.2 mV
     - each of the four trips crossed up and down

The fine run is one dc sweep of an index whose behavioural functions
give the load and the VOUT level of each point. A second compliant sink
carries the load of this run, so that the sort condition keeps its plain
5 mA drive, and both functions are 0 outside the run. The load legs run
with VOUT forced as well, to the VOUT that the loop regulates to at that
load, taken as a line through the two coarse points around the trip.
SENSE then settles on VOUT, and the reader requires SENSE within 1 uV of
VOUT on every row of these legs, so that each row is the operating point
that the tie gives. Switching the forcing source between tie and force
inside one run would need a product of two node voltages, which left
operating points at -40 C without convergence.

The bench skips ngspice's direct Newton attempt before gmin stepping,
which failed at every operating point of the earlier bench at the ten
corners. It allows 100 iterations for a sweep point where ngspice allows
50, because a point within a microvolt of a trip can need more, and a
point that does not converge starts an operating point from scratch,
which so close to a trip can find none.

bench/flag.tcl reads the tables that the deck writes and prints the
figures below. PASS reads PASS above 90 % of VIN and FAIL below 10 %, and
a level between the two is a wrong case.

.. list-table::
   :header-rows: 1
   :widths: 32 68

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
     - crossing of PASS through half of VIN, interpolated between fine
       points, mean of the fine legs up and down, printed to its
       resolution
   * - trip_ilo_gap_ma and the three others
     - distance between the crossings of the legs up and down
   * - trip_current_resolution_ma, trip_vout_resolution_v
     - half the largest step of the fine legs of each window kind
   * - sense_err_pct
     - magnitude of K times the sense current over the load current,
       less one, at 5 mA, in percent

PASS switches rail to rail within one step, so an interpolated crossing
only tells that the trip lies between the two points around it. A trip
is therefore known to half the step of the fine legs, 1 uA and 0.1 mV,
and the reader prints each trip and its gap with the decimals of that
resolution and the resolution as a figure of its own.

Each fine leg must agree with the coarse sweep. A leg must cross its trip
once where the coarse sweep crossed it, within the two coarse points
around that crossing give or take one fine step, and a crossing of
either way must lie in the coarse points of the same way. A trip that
the coarse sweep does not cross is printed at the end of the sweep
beyond which it lies, so that it fails its row, and its legs must not
cross it either. PASS crossing half of VIN twice the same way in a sweep
or a leg, a leg that misses or disagrees, a leg label other than 0 to 4,
a leg with fewer than two points or moving the wrong way, SENSE more than
1 uV from VOUT on a load leg, a missing or garbled table or case, and a
case read more than 1e-4 of its drive away from its test point each
fail the run. The sense current is read from the sense cascode by its
schematic device name. An extracted netlist renumbers its devices, so
that probe must move to a labelled net before the bench runs on the
layout. bench/defaults.spice, which every bench includes, adds 1 Tohm
from every node to GND, 1.2 pA at 1.2 V, because without it the sweep
down from 1.32 V of the earlier bench found no operating point at tt.

One run of the deck took the CPU times below, measured with
/usr/bin/time on ngspice in copies of run folders, three times each.
The earlier bench, at commit 6cf1762, swept the load and VOUT up and
down in 20 uA and 0.5 mV steps, four dc sweeps and one operating point.
The new bench is that of run F2 in section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Earlier bench (s)
     - Bench of run F2 (s)
   * - tt
     - 4.90 to 5.10
     - 3.03 to 3.44
   * - ss_cold
     - 4.87 to 5.21
     - 2.72 to 3.59

Over the ten corners of run F2 the bench took 54563 Newton iterations
against 90540 for the earlier bench. The four commands that start from
scratch took 200 to 1500 iterations each, as many as the five of the
earlier bench, so the time did not fall to half. At sf_cold a point of
the fine legs lay within a microvolt of the high VOUT trip, at 1.2628 V,
and the operating point that ngspice started there made the run take
10028 iterations against 9576 before.

5 Figures on the schematic
==========================

Run F2 is `signoff sim signoff/ldo.toml flag -j 2` at commit da24596 of
a work branch, whose flag bench, reader and sizing are those of commit
4c87442 on the main line and whose load sink is an earlier form of the
one in bench/defaults.spice. It ran on the schematic that `make sweeps
netlist` writes there, at the ten
corners with `--samples 0` and with `--samples 30` at tt, ss_cold and
ff_hot. Every case read right in every run, each forced case reached its
level within the 5 uV that the reader prints, and the legs up and down
crossed each trip at the same point, except the high VOUT trip at
sf_cold and in some mismatch samples at tt, one fine step of 0.2 mV
apart. Its trips are listed below, each
known to 1 uA or 0.1 mV.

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
     - 2.543
     - 7.609
     - 1.1433
     - 1.2627
     - 0.071
   * - ss_cold
     - 2.335
     - 6.993
     - 1.1433
     - 1.2629
     - 0.048
   * - ss_hot
     - 2.295
     - 6.867
     - 1.1433
     - 1.2627
     - 0.065
   * - ff_hot_low
     - 2.791
     - 8.341
     - 1.1435
     - 1.2625
     - 0.113
   * - ff_hot
     - 2.791
     - 8.343
     - 1.1435
     - 1.2625
     - 0.112
   * - ff_cold
     - 2.837
     - 8.495
     - 1.1433
     - 1.2627
     - 0.081
   * - ss_fastpassives
     - 2.837
     - 8.495
     - 1.1433
     - 1.2627
     - 0.080
   * - ff_slowpassives
     - 2.295
     - 6.867
     - 1.1435
     - 1.2625
     - 0.065
   * - sf_cold
     - 2.561
     - 7.671
     - 1.1433
     - 1.2628
     - 0.060
   * - fs_hot
     - 2.519
     - 7.533
     - 1.1435
     - 1.2625
     - 0.085

Run F is the same command at commit 565c738 with the bench of that
commit, which read each trip from sweeps in 20 uA and 0.5 mV steps, to
10 uA and 0.25 mV. It took 4 min 54 s on two cores. At every corner each
trip of run F2 lies within the interval of half a step that run F gives
for it, give or take the 0.1 mV resolution of run F2. The rows
are judged in the table below. Every flag row is met on the schematic in
both runs, and the rows stay in signoff/pending because the block has no
layout.

.. list-table::
   :header-rows: 1
   :widths: 22 20 29 29

   * - Row
     - Limit
     - Run F
     - Run F2
   * - flag_healthy, flag_short, flag_iwindow, flag_vwindow
     - 1
     - 1 at every corner
     - 1 at every corner
   * - flag_trip_ilo
     - 1.6 to 3.4 mA
     - 2.29 to 2.83 mA
     - 2.295 to 2.837 mA
   * - flag_trip_ihi
     - 5.4 to 9.6 mA
     - 6.87 to 8.49 mA
     - 6.867 to 8.495 mA
   * - flag_trip_vlo
     - 1.12 to 1.16 V
     - 1.1433 to 1.1438 V
     - 1.1433 to 1.1435 V
   * - flag_trip_vhi
     - 1.24 to 1.28 V
     - 1.2623 to 1.2628 V
     - 1.2625 to 1.2629 V
   * - flag_trip_ilo_mc
     - 1.6 to 3.4 mA at 3 sigma
     - 2.15 to 2.98 mA
     - 2.149 to 2.980 mA
   * - flag_trip_ihi_mc
     - 5.4 to 9.6 mA at 3 sigma
     - 6.65 to 8.66 mA
     - 6.655 to 8.653 mA
   * - flag_trip_vlo_mc
     - 1.12 to 1.16 V at 3 sigma
     - 1.1348 to 1.1503 V
     - 1.1349 to 1.1503 V
   * - flag_trip_vhi_mc
     - 1.24 to 1.28 V at 3 sigma
     - 1.2524 to 1.2717 V
     - 1.2524 to 1.2717 V
   * - sense_error, stretch
     - at most 10 %
     - 0.048 to 0.110 %
     - 0.048 to 0.113 %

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
1 mV, also with SENSE regulated to 1.22 V, each trip within half a fine
step, the legs up and down within one step of each other, the printed
resolutions, SENSE held on VOUT over the load legs, and the sense error
against its hand value. It also runs the reader on hand-made case,
coarse and fine tables: fine legs that cross just inside and just past
the coarse points, that miss the trip or cross where the coarse sweep
does not, that cross twice, that lack a leg or carry an unknown one,
SENSE just inside and just past 1 uV from VOUT, the resolution taken
from the coarser of two windows in either order, and each garbled or
missing input.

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
4.67 mA, and the high trip left the sweep above 12 mA. These figures
come from the earlier bench. On the patched netlist the bench of run F2
read flag_short 0 at all ten corners, in the fault step of
`signoff run signoff/ldo.toml --only faults` at commit da24596. Run G of
doc/design_review.rst, section 8, with the final load sink, read the
same spread of every trip row as run F2 and caught the fault again.

8 Supply ramps
==============

PASS is valid only with VIN inside 3.0 to 3.6 V and settled. The
start-up bench of doc/benches.rst ramps VIN from 0 V to the corner's
supply in 1 us and in 1 ms at a load of 0.1 mA, which must read FAIL,
and prints the time that PASS spends above half of VIN while VIN is at
least 1 V. Below 1 V no device of the flag driver conducts and PASS
sits at the ratio of its leakages. The fast ramp is read on a 10 ns
grid and the slow one on a 1 us grid. The table below gives the corners
where PASS read high in run G. At every other corner and at every
corner of the fast ramp it read 0 us.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - PASS high in the 1 ms ramp (us)
     - VIN and VOUT while PASS reads high (V)
   * - tt
     - 14
     - 1.175 to 1.218, 1.169 to 1.212
   * - ff_hot
     - 6
     - 1.163 to 1.181, 1.157 to 1.175
   * - ff_slowpassives
     - 15
     - 1.159 to 1.210, 1.154 to 1.203

The voltages come from a copy of the tt, ff_hot and ff_slowpassives
decks of run G that also writes PASS. In each case VIN has just passed
the 1.143 V trip of the low VOUT window, and the pass device is in
dropout with VOUT a few millivolts under VIN. Finding 35 of Review of
the built schematic before layout explains the same behaviour at a 1 mA
load. In dropout the sense level sits near 0.2 V instead of 0.06 V, and
the low current comparator reads good. The sense level of these runs
was not written. PASS falls again while VIN is still under 1.22 V. A DC
probe at wafer sort reads PASS only after VIN has settled inside 3.0 to
3.6 V, where every case of section 5 reads right. No condition on VIN
or on dropout enters the AND of the flag in this release.

9 Known limits
==============

The trips are found by sweeps and not by bisection of separate
operating points, for the runtime given in section 4. PASS switches rail
to rail within one fine step, so each trip is known to half the step of
the fine legs, 1 uA and 0.1 mV, and interpolation between the two points
around a crossing adds nothing to that.

The reader does not check that a sweep covers its whole range. ngspice
stops a sweep only on an error, which voids the run, but a table cut
short with PASS high at its end would put a trip at that end.

The comparators have no hysteresis. A DC probe at a load or VOUT within
a fraction of a millivolt of a trip could read an undecided level, which
the bench counts as a wrong case. Within about a microvolt of a trip an
operating point started from scratch can land on either side of it or
find none, which the iteration limit of section 4 works around for the
points of a sweep.

The sense current probe and the start-up switch probe are the two
schematic-only probes of the benches.
