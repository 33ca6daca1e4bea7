==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine in one run of release 1 as
it stands at commit fe474e5, whose code is that of commit c2a936d, with
the kit sweeps, the sizing script, the dc and loop benches on the
regulator schematic, the eleven signed-off test cells and four planted
faults. The CI budget is 60 minutes on 2 cores. Every time
is wall-clock time in whole seconds, as printed by .ci/run, by `make test`
and by signoff.

Run A is .ci/run on a clean clone with an empty HOME and CI=true, held to
2 cores with `taskset -c 0,1`. It ended with 326 tests passed, 0 failed,
two listed misses and SIGNOFF OPEN. `make test` took 600 s after 3 s of
install. The run of `make test` in the
working tree on all cores, run B of the earlier releases, was not repeated.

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
     - 3
   * - sweeps (sizing/sweep.tcl, five corners)
     - 54
   * - netlist (sizing/ldo.tcl)
     - 57
   * - unit (tests/all.tcl)
     - 102
   * - layout (Magic build, GDS step)
     - 2
   * - check-ring
     - 1
   * - check-centroid
     - 1
   * - signoff (signoff run signoff/ldo.toml)
     - 383
   * - pending
     - 0
   * - make test, all of the steps above but install
     - 600

The unit step holds tests/tail_doubled.test, which sizes a patched copy
and simulates it at ten corners, the 30-sample mismatch run and the loop
prediction of tests/sizing.test, and the closed-loop runs of
tests/margin_second.test.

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
     - 14
   * - lvs, 11 cells
     - 11
   * - pex, 11 cells
     - 11
   * - spec, the dc and loop benches on the schematic
     - 292
   * - faults, 4 faults
     - 90

The spec check ran the dc bench 210 times: at both loads of the vout row
at ten corners, once at each corner for the regulation rows, and 30
mismatch samples at both loads at tt, ss_cold and ff_hot. It ran the loop
bench 300 times: at three loads at ten corners, and 30 mismatch samples at
three loads at tt, ss_cold and ff_hot. That is about 0.6 s of wall time,
or 1.1 core-seconds, per run. The faults check rebuilt the schematic for
no_comp_cap and ran the loop bench on it for the pm row alone, 30 runs.

4 Outlook
=========

The psrr, load-step, line-step, start-up, noise and flag benches are not
built yet. Each will add its runs to the spec check, and the load
steps on the extracted netlist are the ones that section 5.4 of makhv
architecture watches. This table is measured again with each issue that
adds a bench.
