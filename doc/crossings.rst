========================
makhv corner crossings
========================

1 Design
========

The sign-off command runs the benches at the ten corners of the ldo
specification table. The crossing study of makhv architecture, section
8.3, runs the regulator schematic at every combination of the values
below, 135 combinations in all, to find a corner that those ten miss.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Axis
     - Values
   * - MOS corner
     - tt, ss, ff, sf, fs, for the lv and hv devices together
   * - Passive corner
     - typ, wcs, bcs, for the resistors and the MIM capacitors together
   * - VIN
     - 3.0, 3.3 and 3.6 V
   * - Temperature
     - -40, 27 and 85 C

At each combination the study runs three decks. The dc bench runs at a
load of 0.1 mA and again at 10 mA. The load-step bench runs its 11 us
transient, and bench/step_response.tcl reads the swings from its table.
Each run is judged against the binding rows below, with the limits read
from the ldo specification table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Row
     - Figure
     - Loads
     - Limit
   * - vout
     - dc.vout_v
     - 0.1 and 10 mA
     - 1.176 to 1.224 V
   * - iq
     - dc.iq_ua
     - 0.1 mA
     - at most 50 uA
   * - undershoot
     - load_step.undershoot_mv
     - 0.1 to 10 mA step
     - at most 150 mV

bench/corners.tcl puts the model lines of the sign-off decks in front of
each bench. They name the kit's corner libraries for MOS, resistors,
capacitors, HBT and diodes, the bondpad models, a fixed seed, the
temperature and the supply. bench/defaults.spice follows with the run's
load after it, then the schematic build/sizing/ldo.spice and the bench. The diode corner
follows the MOS corner at ss and ff and stays typical at tt, sf and fs,
as in the sign-off decks. Each run has a folder of its own with the
kit's .spiceinit and one ngspice thread.

2 Running the study
===================

The study runs outside CI with `make crossings` after `make netlist`.
It starts four workers and writes
build/study/crossings/crossings.csv, one line per combination with all
ten figures of its three runs and the rows it misses. It then prints
the worst figure of each row with its combination and every combination
that misses a row. A run whose ngspice or post step fails, or that
prints a figure garbled or not at all, is listed as failed, and the
command ends with a non-zero status.

The figures below come from `make crossings` run on 2026-12-23 at
commit f7a81d1. It made 405 runs in 187 s of wall time with four
workers, and no run failed.

3 Worst figures
===============

The table below gives the worst figure of each row over the 135
combinations, one line for each limit of the row. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 16 22 34 14 14

   * - Row
     - Worst figure
     - Combination and load
     - Limit
     - Result
   * - vout
     - least 1.19669 V
     - sf, bcs, 3.0 V, 85 C, 10 mA
     - min 1.176 V
     - met
   * - vout
     - greatest 1.20009 V
     - ff, typ, 3.6 V, 85 C, 0.1 mA
     - max 1.224 V
     - met
   * - iq
     - greatest 26.18 uA
     - ff, bcs, 3.6 V, 85 C, 0.1 mA
     - max 50 uA
     - met
   * - undershoot
     - greatest 120.30 mV
     - sf, bcs, 3.0 V, 85 C
     - max 150 mV
     - met

4 Misses
========

No combination misses a binding row, so no corner is added to the
project's configuration and no line to signoff/pending.

The table file also holds the overshoot of each load step, whose
stretch row asks for at most 150 mV and is not judged by the study. It
lies between 123.9 and 162.7 mV, and it is above 150 mV at all 45
combinations at 85 C.

5 What is not run
=================

The study runs no mismatch samples, and every figure above is at the
nominal device of its corner. It does not run the loop, psrr, noise or
flag benches, nor the line-step and start-up transients. The line step
runs at the ten corners of the specification table in the sign-off
alone. Every run is on the schematic, as the regulator
has no layout and no extracted netlist yet.
