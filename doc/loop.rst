=================
makhv loop gain
=================

1 Design
========

The loop bench bench/loop.sp measures the loop gain of the regulator with
a Tian probe between VOUT and SENSE. Cc returns from SENSE, so the probe
cuts the divider path and the Cc path together, as case S1 of the design
review table asks. The load is a current source of `{iload}` with the
30 pF of the specification at VOUT. Two ac runs from 100 Hz to 10 GHz at
40 points a decade inject a voltage and then a current, and the deck
combines them by Tian's formula into a table of gain and continuous
phase. The sweep runs to 10 GHz because at 10 mA the phase reaches -180
degrees only past 1 GHz, where the gain margin is read.

After each run signoff calls bench/loop_margin.tcl, which reads the table
and prints the figures below. It fails, and prints no figure, on a
missing or garbled table, on a table that never crosses 0 dB and on a
phase that never crosses -180 degrees.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - pm_deg
     - Least of 180 degrees plus the phase over every unity crossing,
       falling or rising, interpolated on log frequency
   * - ugf_hz
     - Frequency of the crossing where that least margin falls
   * - gain_margin_db
     - Least of the negative gain over every crossing of -180 degrees
   * - crossings
     - Number of unity crossings

The reader also requires negative feedback at the lowest frequency. The
first row must have a gain above 0 dB and a phase less than 90 degrees
from 0. At dc the loop gain is real, with 0 degrees for negative and 180
for positive feedback, and one pole below the first row turns the phase
by less than 90 degrees, so 90 degrees divides the two. On the schematic
of commit 6cf1762, `signoff sim signoff/ldo.toml loop --samples 0` at
each of the ten corners and three loads gave first rows that lag 0.9 to
25.6 degrees at 100 Hz, the most at ss_cold and 0.1 mA. A latched
regulator whose loop starts near +180 degrees therefore fails on its
first row. The reader further fails when the margin at any unity
crossing lies outside -180 to 180 degrees. When the gain stays below
0 dB throughout, its message names the operating point as the likely
cause, because a regulator that does not regulate has no loop gain.

Every figure below comes from runs on this machine of commit c2a936d.

- Run D is `signoff run signoff/ldo.toml`, whose spec check ran the loop
  bench on the schematic at ten corners and three loads, and with 30
  mismatch samples at tt, ss_cold and ff_hot at each load. The sign-off
  step of run A of doc/runtime.rst, on a clean clone, printed the same
  figures.
- Run T is `tclsh tests/all.tcl`, whose sizing and second-simulation tests
  ran the loop bench and the closed-loop benches at six points.
- Run P is `make plots`, which drew the Bode plots of section 3.

2 Margins on the schematic
==========================

Run D gave the figures below. Every loop crosses unity once, with a
falling slope. The least margin is 49.1 degrees at ff_slowpassives and
0.1 mA, so the pm row is met on the schematic. The design aims at 55
degrees and does not reach it at 0.1 mA at any corner, nor at 1 mA at
ss_hot, ff_slowpassives and fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - 0.1 mA, deg at MHz
     - 1 mA, deg at MHz
     - 10 mA, deg at MHz
   * - tt
     - 51.0 at 8.45
     - 56.2 at 27.0
     - 61.5 at 81.7
   * - ss_cold
     - 52.2 at 9.92
     - 55.5 at 31.4
     - 58.1 at 92.6
   * - ss_hot
     - 49.7 at 7.92
     - 52.5 at 25.6
     - 58.2 at 75.4
   * - ff_hot_low
     - 50.8 at 7.26
     - 57.5 at 23.3
     - 65.7 at 70.2
   * - ff_hot
     - 50.3 at 7.35
     - 57.3 at 23.4
     - 65.1 at 71.7
   * - ff_cold
     - 51.7 at 9.14
     - 60.4 at 28.4
     - 65.9 at 87.5
   * - ss_fastpassives
     - 52.3 at 9.08
     - 59.8 at 28.5
     - 65.9 at 83.1
   * - ff_slowpassives
     - 49.1 at 7.91
     - 52.9 at 25.6
     - 57.2 at 79.6
   * - sf_cold
     - 52.3 at 9.43
     - 58.2 at 29.8
     - 62.0 at 90.7
   * - fs_hot
     - 50.1 at 7.71
     - 54.9 at 24.8
     - 61.1 at 74.7

The gain margin lies between 35.6 dB at ss_cold and 10 mA and 54.5 dB at
ff_hot_low and 0.1 mA. The mismatch samples of run D moved the margin by
a sigma of 0.16 to 0.33 degrees. The least of the pm_mc row, the mean
less three sigma, is 49.6 degrees at ff_hot and 0.1 mA.

In run A of doc/runtime.rst, one of the 270 mismatch runs of the loop
bench, sample 19 at tt and 0.1 mA, found its operating point only by
ngspice's transient fallback after gmin stepping. Its margin of 50.8
degrees with one crossing lies among those of the other samples. The dc
bench needed the same fallback once in its 180 mismatch runs, at sample
22 at tt and 10 mA, where
VOUT read 1.2009 V. signoff prints a note for each bench that needed it.

In run G of doc/design_review.rst, section 8, with the reader that
checks the sense of the first row, the reader refused 6 of the 270
mismatch runs of row pm_mc, samples 2, 10 and 19 at tt and at ss_cold,
all at 0.1 mA. Their first rows lag 92.4 to 125.6 degrees at 100 Hz,
with 110 dB of gain where the other samples read about 104 dB and lag
about 27 degrees. The table below compares them with sample 1 at the
same corners, read from the tables of run G with the reader's
interpolation.

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Run
     - First row at 100 Hz
     - Unity crossing
     - Margin there
   * - tt, sample 1
     - 103.8 dB, -26.6 deg
     - 8.36 MHz
     - 51.5 deg
   * - tt, sample 2
     - 110.9 dB, -92.7 deg
     - 8.46 MHz
     - 50.9 deg
   * - tt, sample 10
     - 110.8 dB, -100.9 deg
     - 8.53 MHz
     - 51.5 deg
   * - tt, sample 19
     - 110.9 dB, -96.0 deg
     - 8.51 MHz
     - 50.8 deg
   * - ss_cold, sample 1
     - 104.9 dB, -27.8 deg
     - 9.80 MHz
     - 52.7 deg
   * - ss_cold, sample 2
     - 110.7 dB, -116.6 deg
     - 9.91 MHz
     - 52.0 deg
   * - ss_cold, sample 10
     - 111.8 dB, -92.4 deg
     - 10.00 MHz
     - 52.8 deg
   * - ss_cold, sample 19
     - 109.9 dB, -125.6 deg
     - 9.95 MHz
     - 51.9 deg

A loop bench run of sample 19 at ss_cold swept down to 1 mHz read
114.6 dB at -180 degrees there, so these loops carry positive feedback
at dc and a pole in the right half plane below 100 Hz. The closed loop
is stable all the same, because the loop gain stays far above unity
down to dc, and the load step of the same samples settles. By hand
analysis, not yet by a run that isolates it, the positive feedback
comes from the adaptive tail. A mismatch between the
two sides of the error amplifier turns a change of the tail into a
change of the pass-gate current, and the tail follows the pass gate
through the copy, so at some samples this inner loop outweighs the
small output conductance at the gate at 0.1 mA. The reader refuses the
tables as it must, and the row stays open in signoff/pending with that
reason. The sizing by block, which reworks the supply path through the
copy, is where the inner loop is to be held below unity under mismatch.

3 Bode plots
============

Run P drew the loop gain at 0.1, 1 and 10 mA at tt, ss_cold and ff_hot.
Each plot marks the least margin of each load at its crossing. The files
are written by doc/loop/bode.tcl from the tables of the loop bench.

.. figure:: loop/bode_tt.svg

   Loop gain at tt, 3.3 V and 27 C

.. figure:: loop/bode_ss_cold.svg

   Loop gain at ss_cold, 3.0 V and -40 C

.. figure:: loop/bode_ff_hot.svg

   Loop gain at ff_hot, 3.6 V and 85 C

4 Prediction
============

The sizing script predicts the margin from its small-signal model of
doc/sizing.rst, section 5, and chooses Cc on it. Run T held the
prediction against the loop bench at the points below. tests/sizing.test
fails when a margin differs by more than 10 degrees or a crossing by more
than 1.4 times.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Predicted (deg)
     - Bench (deg)
     - Predicted (MHz)
     - Bench (MHz)
   * - tt, 0.1 mA
     - 54.6
     - 51.0
     - 9.20
     - 8.45
   * - tt, 10 mA
     - 57.8
     - 61.5
     - 87.2
     - 81.7
   * - ss_cold, 0.1 mA
     - 50.4
     - 52.2
     - 10.4
     - 9.92
   * - ss_cold, 10 mA
     - 56.1
     - 58.1
     - 98.9
     - 92.6
   * - ff_hot, 0.1 mA
     - 54.3
     - 50.3
     - 7.99
     - 7.35
   * - ff_hot, 10 mA
     - 60.1
     - 65.1
     - 76.9
     - 71.7

The model reads the light load up to 4 degrees high and the heavy load up
to 5 degrees low. Before its load was made a current source, as in the
benches, it took the 10 mA load as 120 ohm and read 28 degrees high there.

5 Second simulation
===================

tests/margin_second.test reads the margin at tt and 0.1 mA twice more,
from runs of the closed regulator, and holds each against pm_deg. The
results of run T are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Margin (deg)
     - Basis
   * - Loop bench, pm_deg
     - 51.0
     - Tian probe, crossing at 8.45 MHz
   * - Closed-loop and cut output impedance
     - 52.0
     - Blackman's formula
   * - Probe that leaves Cc on VOUT
     - 58.0
     - Tian probe, crossing at 3.07 MHz
   * - Small load step
     - none
     - The step does not ring enough to be read

The impedance run injects an ac current at VOUT once with SENSE tied to
VOUT and once with SENSE held at ac ground. The loop gain at the cut is
then the ratio of the two impedances less one, which holds for a port
through which every loop path passes. It read 1.0 degree above pm_deg,
because the divider and Cc load VOUT in the first run and the held SENSE
in the second. The test holds it within 1.5 degrees of pm_deg, and holds
the probe that leaves Cc on VOUT further than 1.5 degrees from it, so a
loop bench with that probe would fail. The peak of the sensitivity,
1.25 at 12.2 MHz, stands for a damping of 0.74.

The small step of 5 % of the load, with 1 ns edges, dips 2.30 mV and
recovers with one small overshoot into a slow tail, three extrema after
the edge where the second-order reading needs four. The loop is not of
second order, and the test case that holds the step against pm_deg is a
listed miss in tests/misses.

6 Damping study
===============

A probe can also read a loop as better than it is. On the schematic of
commit d023d00, before this change, the probe that cuts both paths read
40.8 degrees at tt and 0.1 mA, while the small step rang at 4.6 MHz with
a damping of 0.15, about 17 degrees, and the probe that leaves Cc on
VOUT read 20.9 degrees. On trial schematics with the adaptive copy and
small, fast NMOS loads, the probe that cuts both paths read up to 67
degrees while the closed loop rang at 4 MHz with a damping of 0.2.

The cause was the NMOS mirror of the OTA. With loads large enough for the
offset budget, its pole sat near the crossover of the loop through the
OTA at 0.1 mA, and that loop, seen on the probe that leaves Cc on VOUT,
had 20 to 40 degrees. The probe that cuts both paths saw the same
closed-loop poles only as a dip of its phase below the crossover. The
reference half of the input pair therefore drains into the cascode
source, so that half of the OTA's signal reaches the pass gate past no
mirror pole (doc/sizing.rst, section 2). On the schematic of this change
both probes read above 49 degrees at every corner.

These runs were made in scratch folders with copies of the schematic and
are not part of CI. The loop bench and the second-simulation test are.

7 Planted fault
===============

The planted fault no_comp_cap, tests/faults/no_comp_cap.patch, makes the
schematic writer leave Cc out after the sizing has chosen it. Its entry
in signoff/ldo.toml rebuilds the netlist and must fail spec:pm, which it
did in run D.
