==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine in one run of release 1 as
it stands at commit f7a81d1, with the kit sweeps, the sizing script, the
dc, loop, psrr, load-step, start-up and noise benches on the regulator
schematic, the line step at the ten corners, the eleven signed-off test
cells and four planted faults. The CI budget is 60 minutes on 2 cores.
Every time is wall-clock time in whole seconds, as printed by .ci/run, by
`make test` and by signoff, unless the text says otherwise.

Run A is .ci/run on a clean clone with an empty HOME and CI=true, held to
2 cores with `taskset -c 0,1`. It ended with 427 tests passed, 0 failed,
three listed misses and SIGNOFF OPEN. `make test` took 974 s after 2 s of
install, 16 minutes of the 60.

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Run A (s)
   * - install (apt-get update and install)
     - 2
   * - sweeps (sizing/sweep.tcl, five corners)
     - 63
   * - netlist (sizing/ldo.tcl)
     - 58
   * - unit (tests/all.tcl)
     - 147
   * - layout (Magic build, GDS step)
     - 2
   * - check-ring
     - 1
   * - check-centroid
     - 0
   * - signoff (signoff run signoff/ldo.toml)
     - 690
   * - line-step (bench/corners.tcl line-step, ten corners)
     - 13
   * - pending
     - 0
   * - make test, all of the steps above but install
     - 974

The unit step holds tests/tail_doubled.test, which sizes a patched copy
and simulates it at ten corners, the 30-sample mismatch run and the loop
prediction of tests/sizing.test, the closed-loop runs of
tests/margin_second.test, and the seven runs at tt of
tests/second_figures.test.

3 Sign-off checks
=================

The table below gives the time that signoff printed for each check of run
A. A check with nothing to judge yet (lef, rebuilt, goals) prints no time,
and the lock check has nothing to compare in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Check
     - Run A (s)
   * - drc, 11 cells
     - 20
   * - lvs, 11 cells
     - 9
   * - pex, 11 cells
     - 9
   * - spec, six benches on the schematic
     - 571
   * - faults, 4 faults
     - 118

The spec check ran each bench the number of times below, at the ten
corners and with 30 mismatch samples at the corners that the mismatch
rows name. signoff prints no time for a bench. The time of a run in the
table is the span between the first and the last file that the run wrote
in its folder, two runs at a time on the two cores, so it is close to
the CPU time of the run. The sums add up to 1124 s, or 562 s on two
cores, against the 571 s of the check.

.. list-table::
   :header-rows: 1
   :widths: 22 44 17 17

   * - Bench
     - Runs
     - Median run (s)
     - Sum (s)
   * - dc
     - 210, at two loads and for the regulation rows, and mismatch at two
       loads at three corners
     - 1.7
     - 383
   * - loop
     - 300, at three loads, and mismatch at three loads at three corners
     - 1.2
     - 374
   * - psrr
     - 100, and mismatch at three corners
     - 0.7
     - 69
   * - load_step
     - 70, and mismatch at tt and ss_cold
     - 2.5
     - 185
   * - startup
     - 10, two ramps each
     - 10.6
     - 105
   * - noise
     - 10
     - 0.8
     - 8

The faults check rebuilt the schematic for no_comp_cap and ran the loop
bench on it for the pm row alone, 30 runs, and built and checked the
layout faults.

4 Load step
===========

One load step of bench/load_step.sp at tt took 1.9 to 3.0 s of CPU in
three runs of the deck that signoff wrote, timed with /usr/bin/time on one
core outside CI. Section 5.4 of makhv architecture allows about 10 s of
CPU for it on the extracted netlist, which does not exist yet. The load
step is measured again on the extracted netlist when the layout exists.

5 Outlook
=========

The flag bench and the fault campaign are not built yet. The flag adds
its operating points at ten corners and its trip-point mismatch at three,
and the campaign its catastrophic list, which section 5.4 of makhv
architecture holds to 10 minutes on two cores. This table is measured
again with each issue that adds a bench.
