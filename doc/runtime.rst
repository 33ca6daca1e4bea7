==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine, which has 8 cores, in two
runs of release 1 as it stands with the three guard-ring test cells of the
transistor leaves and the eight tiled test instances, three faults
planted. The CI budget is 60
minutes on 2 cores. Every time is wall-clock time in whole seconds, as
printed by .ci/run, by `make test` and by signoff.

- Run A is .ci/run on a clean clone with an empty HOME and CI=true, held
  to 2 cores with `taskset -c 0,1`.
- Run B is `make test` in the working tree, on all 8 cores.

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only. check-centroid runs on the pass array, the
three mirrors and the pair.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Run A (s)
     - Run B (s)
   * - install (apt-get update and install)
     - 3
     - not run
   * - unit (tests/all.tcl)
     - 9
     - 10
   * - layout (Magic build, GDS step)
     - 3
     - 2
   * - check-ring
     - 1
     - 1
   * - check-centroid
     - 0
     - 0
   * - signoff (signoff run signoff/ldo.toml)
     - 30
     - 20
   * - pending
     - 0
     - 0
   * - whole job
     - 47
     - 32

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
   * - drc, 11 cells
     - 12
     - 7
   * - lvs, 11 cells
     - 9
     - 1
   * - pex, 11 cells
     - 9
     - 1
   * - faults, 3 faults
     - 18
     - 12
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
