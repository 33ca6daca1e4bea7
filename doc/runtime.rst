==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine in three runs of release 1
and one study. The CI budget is 60 minutes on 2 cores. Every time is
wall-clock time in whole seconds, as printed by .ci/run, by `make test`
and by signoff, unless the text says otherwise.

Run A stands at commit f7a81d1, with the kit sweeps, the sizing script,
the dc, loop, psrr, load-step, start-up and noise benches on the
regulator schematic, the line step at the ten corners, the eleven
signed-off test cells and four planted faults. Run B stands at commit
44d98d6, which adds the self-test path to the schematic, the flag bench
and the planted fault sense_ratio_halved. Run C stands at commit
1850df5, with the benches repaired and cut in cost, the line step as a
sign-off bench and seven planted faults.

All three runs are .ci/run on a clean clone with an empty HOME and
CI=true, held to 2 cores with `taskset -c 0,1`. Their results are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - Run
     - Tests
     - Sign-off
     - make test
   * - A
     - 427 passed, 0 failed, three listed misses
     - SIGNOFF OPEN
     - 974 s, 16 minutes
   * - B
     - 488 passed, 0 failed, three listed misses
     - SIGNOFF OPEN
     - 1716 s, 29 minutes
   * - C
     - 629 passed, 0 failed, three listed misses
     - SIGNOFF OPEN
     - 1547 s, 26 minutes

Run D is .ci/run at commit 9b95a75 under the same conditions, which
changes only documents against run C. It passed with the same tests and
the same figures of every row, and `make test` took 1602 s, with 969 s
for the spec check and 269 s for the faults. Its times are not used
below.

Study S is `make study-times` at commit 1850df5, run outside CI on two
other cores of the same machine while run C ran. It times one run of
every bench at tt on the schematic and on a copy with every MOS bank
split into its fingers (section 5).

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - Run A (s)
     - Run B (s)
     - Run C (s)
   * - install (apt-get update and install)
     - 2
     - 3
     - 2
   * - sweeps (sizing/sweep.tcl, five corners)
     - 63
     - 55
     - 50
   * - netlist (sizing/ldo.tcl)
     - 58
     - 72
     - 59
   * - unit (tests/all.tcl)
     - 147
     - 192
     - 249
   * - layout (Magic build, GDS step)
     - 2
     - 2
     - 2
   * - check-ring
     - 1
     - 0
     - 0
   * - check-centroid
     - 0
     - 0
     - 0
   * - signoff (signoff run signoff/ldo.toml)
     - 690
     - 1377
     - 1187
   * - line-step (bench/corners.tcl line-step, ten corners)
     - 13
     - 18
     - not a step
   * - pending
     - 0
     - 0
     - 0
   * - make test, all of the steps above but install
     - 974
     - 1716
     - 1547

The unit step holds tests/tail_doubled.test, which sizes two patched
copies and simulates each at ten corners, the 30-sample mismatch run and
the loop prediction of tests/sizing.test, the closed-loop runs of
tests/margin_second.test, the seven runs at tt of
tests/second_figures.test, the stand-in runs of tests/flag.test and
tests/regulation.test, and the timed stand-in runs of
tests/split_fingers.test. Run C adds the second tail fault, the
regulation and finger-split tests and the reader cases, 141 cases more
than run B, and its unit step took 57 s more.

3 Sign-off checks
=================

The table below gives the time that signoff printed for each check of
runs A, B and C. A check with nothing to judge yet (lef, rebuilt, goals)
prints no time, and the lock check has nothing to compare in a clean
clone.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Check
     - Run A (s)
     - Run B (s)
     - Run C (s)
   * - drc, 11 cells
     - 20
     - 21
     - 15
   * - lvs, 11 cells
     - 9
     - 15
     - 7
   * - pex, 11 cells
     - 9
     - 15
     - 7
   * - spec, on the schematic
     - 571, six benches
     - 1224, seven benches
     - 948, eight benches
   * - faults
     - 118, four faults
     - 152, five faults
     - 238, seven faults

The spec check ran each bench the number of times below, at the ten
corners and with 30 mismatch samples at the corners that the mismatch
rows name. signoff prints no time for a bench. The time of a run in the
table is the span between the first and the last file that the run wrote
in its folder, two runs at a time on the two cores, so it is close to
the CPU time of the run. In run C the sums add up to 1880 s, or 940 s on
two cores, against the 948 s of the check.

.. list-table::
   :header-rows: 1
   :widths: 20 36 11 11 11 11

   * - Bench
     - Runs
     - Median B (s)
     - Sum B (s)
     - Median C (s)
     - Sum C (s)
   * - dc
     - 210, at two loads and for the regulation rows, and mismatch at two loads at three corners
     - 3.2
     - 691
     - 2.05
     - 455
   * - loop
     - 300, at three loads, and mismatch at three loads at three corners
     - 1.8
     - 557
     - 1.76
     - 552
   * - psrr
     - 100, and mismatch at three corners
     - 0.8
     - 87
     - 1.10
     - 109
   * - load_step
     - 70, and mismatch at tt and ss_cold
     - 4.1
     - 292
     - 4.16
     - 323
   * - line_step
     - 10, in the spec check from run C on
     - 
     - 
     - 3.68
     - 37
   * - startup
     - 10, two ramps each
     - 18.0
     - 187
     - 3.61
     - 37
   * - noise
     - 10
     - 1.0
     - 11
     - 1.20
     - 12
   * - flag
     - 100, and mismatch at three corners
     - 5.8
     - 599
     - 3.47
     - 355

The spec check of run C took 77 % of that of run B, with a bench more
and no row, corner, load or mismatch sample dropped. The aim of half
was not reached. The cuts of run C are listed below.

- The dc bench walks through its five operating points in one sweep of a
  point index, so that only the first point is solved from scratch, and
  its median run fell from 3.2 to 2.05 s.
- The flag bench reads its cases on two coarse sweeps and resolves each
  trip both ways in one run of fine legs, and its median run fell from
  5.8 to 3.47 s.
- The start-up bench runs its fast ramp for 60 us with steps of at most
  50 ns and its slow ramp at a fixed 1 us step, and its median run fell
  from 18.0 to 3.61 s.
- The load and line steps keep their fixed 5 ns step. A 10 ns step read
  the undershoot 1.4 mV high at tt and a 20 ns step 3.9 mV high at
  ff_hot_low, against a row with 30 mV to spare, and the reader's
  settling check needs the rows of the last microsecond.

The loop bench is now the largest cost, and its sweep is not where the
time goes. A copy of the tt deck at 0.1 mA swept at 10, 20 and 40 points
a decade took 1.75, 1.91 and 2.00 s of CPU with margins within 0.01
degrees of one another, and a copy with no analysis but one operating
point took 1.02 s, of which 0.28 s is the parse. Each of the two ac runs
of the Tian probe solves its operating point from scratch by gmin
stepping, about 0.7 s each, and ngspice offers no way to carry the first
into the second. Skipping the direct Newton attempt, as the flag bench
does, took the deck to 1.61 s. None of these copies is part of the
project, and the bench keeps its 40 points a decade.

The psrr bench's median rose from 0.8 to 1.10 s, and the cause was not
examined. The faults check of run C
rebuilt the schematic for no_comp_cap, sense_ratio_halved and the two
entries of tail_whole_doubled and ran the rows that each names, and
built and checked the three layout faults.

4 Load step
===========

One load step of bench/load_step.sp at tt took 3.75 s of CPU in study S
on the schematic and 12.96 s on the finger-split copy, and the median
load-step run of run C took 4.16 s. Section 5.4 of makhv architecture
allows about 10 s of CPU for it on the extracted netlist, which does not
exist yet. The finger-split copy already takes 30 % more than that,
so the extracted load step must hold fewer devices than the split copy,
as the merged fingers of section 5.4 give.

5 Schematic against finger-split copy
=====================================

Study S ran every bench once at tt, on the schematic that `make netlist`
writes and on a copy that bench/study/split_fingers.tcl writes with each
of the 27 multi-finger banks split into its fingers, 79 kit MOS written
as 287. Each run is timed with /usr/bin/time on ngspice, two runs at a
time. Where a deck probes the current of a bank by name, the copy reads
the sum of its fingers. The CPU times are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 26 18 18 20

   * - Bench
     - Run
     - Schematic (s)
     - Split (s)
     - Ratio
   * - dc
     - tt, its own load
     - 1.89
     - 4.84
     - 2.56
   * - dc
     - tt, 0.1 mA
     - 2.62
     - 10.32
     - 3.94
   * - dc
     - tt, 10 mA
     - 1.88
     - 4.83
     - 2.57
   * - loop
     - tt, 0.1 mA
     - 1.79
     - 11.51
     - 6.43
   * - loop
     - tt, 1 mA
     - 2.11
     - 8.12
     - 3.85
   * - loop
     - tt, 10 mA
     - 1.29
     - 3.01
     - 2.33
   * - psrr
     - tt
     - 1.06
     - 1.84
     - 1.74
   * - load_step
     - tt
     - 3.75
     - 12.96
     - 3.46
   * - line_step
     - tt
     - 3.28
     - 8.41
     - 2.56
   * - startup
     - tt
     - 3.38
     - 9.52
     - 2.82
   * - noise
     - tt
     - 1.09
     - 1.89
     - 1.73
   * - flag
     - tt
     - 3.34
     - 7.85, figures refused
     - 2.35
   * - all
     - 12 runs
     - 27.48
     - 85.10
     - 3.10

The split copy is a stand-in for timing. Each split finger gets two end
diffusions of its own where the kit model shares the inner diffusions
of a bank, so the junction capacitance grows, and 15 of the 38 figures
that the study compares moved by more than 1 %, the undershoot by
7.9 % and the gain margin at 0.1 mA by 10.9 %.

The flag run on the split copy ran to its end, but the reader refused
its fine legs. The first point of the fine run, solved from scratch with
VOUT forced, settled with SENSE 10.4 V away from VOUT, a state that the
schematic does not reach. A deck copy with a nodeset on SENSE and with
the direct Newton attempt restored settled in the same state. The time
is counted above, and the hazard stands for the extracted top, where
the reader's tie check will refuse such a run rather than pass it.

Before this study the dc bench failed on the split copy at its first
point, because its supply came from a behavioural source, which source
stepping does not ramp. The corner's supply is now an independent
source to which the walk adds, and the first point starts from VOUT at
1.2 V. The same start let the whole-tail fault reach an operating point
at every corner (doc/sizing.rst, section 11.4).

6 Projection for an extracted top
=================================

The table below scales each bench's sum in run C by its ratio in study
S. A bench with several runs in study S takes the ratio of their sums.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Sum in run C (s)
     - Ratio in study S
     - Projected sum (s)
   * - dc
     - 455
     - 3.13
     - 1424
   * - loop
     - 552
     - 4.36
     - 2407
   * - psrr
     - 109
     - 1.74
     - 190
   * - load_step
     - 323
     - 3.46
     - 1118
   * - line_step
     - 37
     - 2.56
     - 95
   * - startup
     - 37
     - 2.82
     - 104
   * - noise
     - 12
     - 1.73
     - 21
   * - flag
     - 355
     - 2.35
     - 834
   * - all
     - 1880
     - 3.29
     - 6193

On two cores the projected spec check takes about 3100 s, 52 minutes,
against the 35 minutes that section 5.4 of makhv architecture gives the
whole sign-off with its faults. With the 360 s of the other steps of run
C and the 267 s of the layout and faults checks, CI would take about
62 minutes. The finger-split copy
holds no wire resistance and no wiring capacitance, so a full
extraction of the top costs more again. The top is therefore to be
signed off on the extraction that section 5.4 names for this case, with
the parallel fingers that share every net merged and wire resistance
kept only on the pass array, VIN, VOUT and the pass gate. The times on
extracted blocks, which wait for the block cells, decide it.

7 Outlook
=========

The fault campaign is not built yet. It adds its catastrophic list,
which section 5.4 of makhv architecture holds to 10 minutes on two
cores, and run C leaves 34 of the 60 minutes. This table is measured
again with each issue that adds a bench.
