==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine in two runs of release 1.
Run A stands at commit f7a81d1, with the kit sweeps, the sizing script,
the dc, loop, psrr, load-step, start-up and noise benches on the
regulator schematic, the line step at the ten corners, the eleven
signed-off test cells and four planted faults. Run B stands at commit
44d98d6, which adds the self-test path to the schematic, the flag bench
and the planted fault sense_ratio_halved. The CI budget is 60 minutes
on 2 cores. Every time is wall-clock time in whole seconds, as printed
by .ci/run, by `make test` and by signoff, unless the text says
otherwise.

Both runs are .ci/run on a clean clone with an empty HOME and CI=true,
held to 2 cores with `taskset -c 0,1`. Run A ended with 427 tests
passed, 0 failed, three listed misses and SIGNOFF OPEN, and `make test`
took 974 s after 2 s of install, 16 minutes of the 60. Run B ended with
488 tests passed, 0 failed, three listed misses and SIGNOFF OPEN, and
`make test` took 1716 s after 3 s of install, 29 minutes of the 60.

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - Run A (s)
     - Run B (s)
   * - install (apt-get update and install)
     - 2
     - 3
   * - sweeps (sizing/sweep.tcl, five corners)
     - 63
     - 55
   * - netlist (sizing/ldo.tcl)
     - 58
     - 72
   * - unit (tests/all.tcl)
     - 147
     - 192
   * - layout (Magic build, GDS step)
     - 2
     - 2
   * - check-ring
     - 1
     - 0
   * - check-centroid
     - 0
     - 0
   * - signoff (signoff run signoff/ldo.toml)
     - 690
     - 1377
   * - line-step (bench/corners.tcl line-step, ten corners)
     - 13
     - 18
   * - pending
     - 0
     - 0
   * - make test, all of the steps above but install
     - 974
     - 1716

The unit step holds tests/tail_doubled.test, which sizes a patched copy
and simulates it at ten corners, the 30-sample mismatch run and the loop
prediction of tests/sizing.test, the closed-loop runs of
tests/margin_second.test, and the seven runs at tt of
tests/second_figures.test. In run B it also holds the stand-in runs of
tests/flag.test and the flag bench at tt of tests/sizing.test. The
sweeps of run B run to 3.2 V of back bias where run A stopped at 2.4 V,
and still took less time.

3 Sign-off checks
=================

The table below gives the time that signoff printed for each check of
runs A and B. A check with nothing to judge yet (lef, rebuilt, goals)
prints no time, and the lock check has nothing to compare in a clean
clone.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Check
     - Run A (s)
     - Run B (s)
   * - drc, 11 cells
     - 20
     - 21
   * - lvs, 11 cells
     - 9
     - 15
   * - pex, 11 cells
     - 9
     - 15
   * - spec, on the schematic
     - 571, six benches
     - 1224, seven benches
   * - faults
     - 118, four faults
     - 152, five faults

The spec check ran each bench the number of times below, at the ten
corners and with 30 mismatch samples at the corners that the mismatch
rows name. signoff prints no time for a bench. The time of a run in the
table is the span between the first and the last file that the run wrote
in its folder, two runs at a time on the two cores, so it is close to
the CPU time of the run. In run B the sums add up to 2424 s, or 1212 s
on two cores, against the 1224 s of the check.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 10 10 10

   * - Bench
     - Runs
     - Median A (s)
     - Sum A (s)
     - Median B (s)
     - Sum B (s)
   * - dc
     - 210, at two loads and for the regulation rows, and mismatch at two
       loads at three corners
     - 1.7
     - 383
     - 3.2
     - 691
   * - loop
     - 300, at three loads, and mismatch at three loads at three corners
     - 1.2
     - 374
     - 1.8
     - 557
   * - psrr
     - 100, and mismatch at three corners
     - 0.7
     - 69
     - 0.8
     - 87
   * - load_step
     - 70, and mismatch at tt and ss_cold
     - 2.5
     - 185
     - 4.1
     - 292
   * - startup
     - 10, two ramps each
     - 10.6
     - 105
     - 18.0
     - 187
   * - noise
     - 10
     - 0.8
     - 8
     - 1.0
     - 11
   * - flag
     - 100, and mismatch at three corners
     -
     -
     - 5.8
     - 599

The self-test path adds about 150 devices and resistor segments to the
schematic, so every bench of run B parses and solves a larger netlist.
The dc bench nearly doubled, because each of its five operating points
starts from scratch. The flag bench reads its cases at the points of
four dc sweeps, in about 6 s a run, where a bisection of separate
operating points took about 30 s (doc/self_test.rst, section 4).

The faults check rebuilt the schematic for no_comp_cap and ran the loop
bench on it for the pm row alone, 30 runs. In run B it also rebuilt the
schematic for sense_ratio_halved and ran the flag bench on it for the
flag_short row alone, 10 runs. Both runs built and checked the layout
faults.

4 Load step
===========

One load step of bench/load_step.sp at tt took 1.9 to 3.0 s of CPU in
three runs of the deck that signoff wrote at commit f7a81d1, timed with
/usr/bin/time on one core outside CI. In run B the median load-step run
of the spec check took 4.1 s. Section 5.4 of makhv architecture allows
about 10 s of CPU for it on the extracted netlist, which does not exist
yet. The load step is measured again on the extracted netlist when the
layout exists.

5 Outlook
=========

The fault campaign is not built yet. It adds its catastrophic list,
which section 5.4 of makhv architecture holds to 10 minutes on two
cores, and run B leaves 31 of the 60 minutes. This table is measured
again with each issue that adds a bench.
