==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine, which has 8 cores, in two
runs of release 1 as it stands with the three guard-ring test cells of the
transistor leaves and the four tiled test instances. The CI budget is 60
minutes on 2 cores. Every time is wall-clock time in whole seconds, as
printed by .ci/run, by `make test` and by signoff.

- Run A is .ci/run on a clean clone with an empty HOME and CI=true, held
  to 2 cores with `taskset -c 0,1`.
- Run B is `make test` in the working tree, on all 8 cores.

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only. Both runs predate the centroid check, so the
row check-centroid gives the time of the pass-array check that it
replaced, on the same cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Run A (s)
     - Run B (s)
   * - install (apt-get update and install)
     - 2
     - not run
   * - unit (tests/all.tcl)
     - 7
     - 7
   * - layout (Magic build, GDS step)
     - 1
     - 1
   * - check-ring
     - 0
     - 1
   * - check-centroid
     - 0
     - 0
   * - signoff (signoff run signoff/ldo.toml)
     - 26
     - 14
   * - pending
     - 0
     - 0
   * - whole job
     - 36
     - 23

3 Sign-off checks
=================

The table below gives the time that signoff printed for each check of the
same two runs. A check with nothing to judge yet (lef, rebuilt, goals)
prints no time. The lock check has nothing to compare in a clean clone,
which holds no lock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Check
     - Run A (s)
     - Run B (s)
   * - drc, 7 cells
     - 9
     - 6
   * - lvs, 7 cells
     - 5
     - 1
   * - pex, 7 cells
     - 5
     - 1
   * - faults, 2 faults
     - 16
     - 8
   * - spec, 24 rows, none simulated yet
     - 0
     - 0
   * - lock
     - not applicable
     - 0

4 Outlook
=========

The spec check will carry nearly all of the time once the benches exist,
because its rows are simulated over corners and mismatch. This table is
measured again with each release, and is not an estimate of that time.
