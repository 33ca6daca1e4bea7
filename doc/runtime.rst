==================
makhv run times
==================

1 Runs
======

The times below were measured on this machine, which has 8 cores, in two
runs of release 1 as it stands with the three guard-ring test cells. The
CI budget is 2 cores and 120 minutes. Every time is wall-clock time in
whole seconds, as printed by .ci/run, by `make test` and by signoff.

- Run A is .ci/run on a clean clone with an empty HOME and CI=true, held
  to 2 cores with `taskset -c 0,1`.
- Run B is `make test` in the working tree, on all 8 cores.

2 CI steps
==========

The table below gives the time of each step of the CI job. The install
step is part of .ci/run only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Run A (s)
     - Run B (s)
   * - install (apt-get update and install)
     - 5
     - not run
   * - unit (tests/all.tcl)
     - 3
     - 2
   * - layout (Magic build and GDS)
     - 0
     - 0
   * - check-ring
     - 0
     - 1
   * - signoff (signoff run signoff/ldo.toml)
     - 14
     - 9
   * - pending
     - 0
     - 0
   * - whole job
     - 22
     - 13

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
   * - drc, 3 cells
     - 12
     - 8
   * - lvs, 3 cells
     - 1
     - 1
   * - pex, 3 cells
     - 1
     - 1
   * - faults, 1 fault
     - 1
     - 1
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
