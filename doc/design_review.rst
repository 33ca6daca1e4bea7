=========================
makhv design review table
=========================

1 Purpose and sources
=====================

This table answers each finding of Design review of the plan and each case
of the second review of the plan, which is filed as a project issue. Every
row gives the failing case, what the design does about it, the row, fault,
test or run that covers it, and its state in this release. The design is
cited from makhv architecture and the limits from the rows of the ldo
specification table.

2 Findings of the first review
==============================

The ten findings of Design review of the plan are answered below. The
sections given in the fix column are those of makhv architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 1
     - A beta multiplier on rhigh runs at 2.1 to 2.2 times its typical
       current at ff, bcs and 85 C. Every mirrored branch follows it, and
       Iq reaches 64 to 71 uA at ff_hot against the 50 uA limit.
     - serious
     - The master bias is VREF forced across rppd, which stays within 0.90
       to 1.12 times typical over the corners. The beta multiplier biases
       only the forcing amplifier (sections 4.1, 4.5 and 5.1).
     - Spec row iq at ff_hot and ff_hot_low, and iq_mc. The sizing
       prediction test, tests/sizing.test, holds the predicted Iq against
       one simulation. The start-up bench at both ramps and every corner
       (signoff bench startup) covers the start-up of the new bias.
     - planned
   * - 2
     - The current of a folded cascode leaves through its folding sinks, so
       a doubled tail moved the OTA supply only from 19.6 to 23.0 uA in
       kit runs and cut the pass device off. The planted tail fault would
       not fail the iq row.
     - serious
     - A current-mirror OTA draws (1 + B) times its tail, and a doubled
       tail adds 20 uA at typical. The patch doubles the tail device alone,
       after the mirror currents are derived (sections 4.1, 4.4, 5.1 and
       8.4).
     - Planted fault tail_doubled, which must fail spec:iq. A corner at
       which it is not caught keeps it on the list of misses.
     - planned
   * - 3
     - The PMOS sense cascode has its source at VOUT. With its n-well at
       VIN, 1.8 to 2.4 V of back bias raised its threshold from 0.74 to
       1.38 V at ss and -40 C, and a 40/0.5 device carried 0.18 nA where
       50 uA is needed. A healthy part reads FAIL.
     - serious
     - The cascode has its own n-well tied to its source, is at least
       40 um wide at L = 0.5 um, and its gate is driven down to 0.2 V. The
       schematic and the layout name the well net of every PMOS (sections
       4.1 and 4.3).
     - Spec rows flag_healthy and flag_trip_ilo at ss_cold, and the
       stretch row sense_error, all run by the flag bench in the sign-off
       run (signoff bench flag).
     - planned
   * - 4
     - Sign-off as first planned needed about 117 core-minutes before DRC,
       LVS and extraction, against 35 minutes on two cores. The campaign
       ran once per corner, each sizing fault rebuilt every cell, and one
       25 us load step took 46 s of CPU.
     - serious
     - The campaign bench has no_corners and runs once. A sizing fault
       rebuilds only what its sizes reach. Every transient has a fixed
       short window and maximum step, and measured times replace the
       runtime budget (section 5.4).
     - .ci/run prints the time of each step, and doc/runtime.rst holds the
       measured time of every step and every sign-off check.
     - passing
   * - 5
     - The OTA offset budget left out the NMOS loads. With 10/2 loads at
       10 uA, a 30-sample kit Monte Carlo gave 9.3 mV at VOUT from the
       loads and 12.9 mV from the whole OTA against 8 mV, so the VOUT sum
       reaches about 29 mV against 24 mV.
     - moderate
     - Long, large loads, of which 4/20 brought the loads to 5.0 mV. The
       sizing script computes the offset from every matched pair (section
       5.2).
     - Spec row vout_mc. The sizing prediction test, tests/sizing.test,
       holds the predicted OTA offset against the Monte Carlo.
     - planned
   * - 6
     - A fixed source between VOUT and SENSE sets VOUT relative to the
       regulated SENSE. A sample at 1.185 V puts the 1.16 V inside case at
       1.145 V, below a trip allowed at 1.155 V, and a healthy part reads
       FAIL.
     - moderate
     - A behavioural source of the test voltage less V(SENSE) sets VOUT
       absolutely, and the flag bench prints the VOUT reached (section
       8.5).
     - Spec rows flag_vwindow, flag_trip_vlo and flag_trip_vhi. The flag
       bench tests, tests/flag.test, hold the reached VOUT to the test
       voltage within 1 mV.
     - planned
   * - 7
     - The 120 kohm of the divider at the OTA input gate made a pole at 6.5
       to 7.1 MHz in a kit ac run. It costs 16 to 29 degrees at a crossover
       of 2 to 4 MHz and left about 39 degrees at ff_hot against 45.
     - moderate
     - A feed-forward Cff of cap_cmim across R1, with R1·Cff at least
       R2·C_FB. The phase-margin prediction includes the pole and Cff
       (section 4.4).
     - Spec row pm at ff_hot and ff_hot_low, and pm_mc. The sizing
       prediction test, tests/sizing.test, holds the predicted phase
       margin against one simulation.
     - planned
   * - 8
     - Thirty samples that must all pass show only about 2 sigma. A trip
       point 2 sigma from its test point passes all 30 samples half the
       time, and corner runs carry no mismatch, so nothing held the trip
       tolerances.
     - moderate
     - The flag bench bisects the four trip points in every run. The rows
       hold them between their test points at every corner and at 3 sigma
       of 30 samples, and the all-samples row is dropped (section 8.5).
     - Spec rows flag_trip_ilo, flag_trip_ihi, flag_trip_vlo and
       flag_trip_vhi at every corner, and their _mc rows at tt, ss_cold
       and ff_hot.
     - planned
   * - 9
     - An open gate tied to its old net through 1 Gohm keeps its old
       voltage. Opening the OTA reference input this way left VOUT at
       1.2003 V, and one transistor fault in six could never be seen,
       which caps coverage near 86 %.
     - moderate
     - An open gate is tied through 1 Gohm to the rail that turns its
       device off (section 8.6).
     - The campaign test, tests/campaign.test, in which an open gate of the
       OTA input changes the reading or is listed as missed with its
       reason. The stretch row fault_coverage.
     - planned
   * - 10
     - The healthy part, the shorted load, the hard short and eight test
       points make eleven conditions. A count of ten right cases would
       pass a sample with one of them wrong.
     - moderate
     - Ten cases, in which the short case is right only when both the
       shorted load and the hard short read FAIL (section 8.5).
     - The flag bench tests, tests/flag.test, in which one case forced
       wrong prints 9. Spec row flag_short with the planted fault
       sense_ratio_halved, which must fail spec:flag_short.
     - planned

The specification runs the rows iq_mc, pm_mc and vout_mc at 3 sigma of 30
mismatch samples at tt only. The corners named for findings 1 and 7 are
therefore those of the rows iq and pm.

3 Cases of the second review
============================

3.1 Cases
---------

The second review of the plan holds one case in this release. Its row
gives the figures of the loop study of section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 24 26 10

   * - No.
     - Case
     - Severity
     - Rule
     - Covered by
     - State today
   * - S1
     - The phase margin probe leaves the Cc loop closed, so a ringing or
       oscillating regulator passes the pm row. In the loop study the case
       does not hold at 10 mA, where the inner Cc loop has 83.5 degrees.
       It holds at 0.1 mA, where the plan's probe reads 111.3 degrees
       while the inner loop alone has 31.7 degrees and the probe that cuts
       both paths reads 17.9 degrees.
     - serious
     - The loop probe cuts the Cc path as well as the divider path, and
       the pm row is read only on such a probe. The rule
       goes into the descriptions of the loop bench and of the ldo
       schematic. The filed fix meets it. Cc connects to SENSE, so that
       the Tian probe between VOUT and SENSE cuts both paths, and Cc and
       the cascode are sized for 45 degrees on that probe.
     - Spec rows pm at 0.1, 1 and 10 mA at every corner, and pm_mc, read by
       the loop bench (signoff bench loop) on a probe that cuts the Cc
       path. Planted fault no_comp_cap, which must fail spec:pm.
     - planned

3.2 Loop study
--------------

The study deck bench/study/cc_loop.sp is a behavioural model with assumed
values, not the circuit. It is a small-signal loop of ideal controlled
sources, resistors and capacitors that uses no kit model. The OTA drives
the pass gate, and Cc feeds the source of the current-buffer cascode,
whose drain is the pass gate. The values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Element
     - At 10 mA
     - At 0.1 mA
   * - OTA transconductance and output resistance
     - 100 uS, 10 Mohm
     - 100 uS, 10 Mohm
   * - Cascode transconductance at its source
     - 100 uS
     - 100 uS
   * - Cc and the capacitance at the pass gate
     - 2 pF, 1 pF
     - 2 pF, 1 pF
   * - Pass transconductance and output resistance
     - 15 mS, 2 kohm
     - 3 mS, 200 kohm
   * - Load at VOUT
     - 30 pF, 120 ohm
     - 30 pF, 12 kohm
   * - Divider R1 and R2, Cff across R1, C_FB at the OTA input
     - 240 kohm each, 0.2 pF, 0.2 pF
     - 240 kohm each, 0.2 pF, 0.2 pF

The 10 mA point is the case as filed. The 0.1 mA point is the light end of
the pm row, with the pass device taken in weak inversion at Id/(n·UT) for
n = 1.3 and with the same 20 V of Early voltage as at 10 mA.

Each loop gain is taken with a Tian probe, a zero-volt source in the loop
and a current source at its VOUT terminal. Two ac runs from 1 kHz to 1 GHz
inject a voltage and then a current, and the deck combines them by Tian's
formula. The three probes of each load point sit in one netlist.

* Probe (a) sits between VOUT and SENSE with Cc from VOUT, as the plan's
  loop bench has it.
* Probe (b) sits at the VOUT terminal of Cc with SENSE at ground, so it
  reads the inner Cc loop alone with the divider path open.
* Probe (c) sits between VOUT and SENSE with Cc from SENSE.

The figures below were printed by one run of bench/study/cc_loop.sp with
ngspice-45 in a scratch folder, with PDK=ihp-sg13g2, the kit's
.spiceinit beside the deck and one thread. The deck prints each figure
under its probe and load, with full for 10 mA and light for 0.1 mA, for
example a_full_ugf_hz and a_full_pm_deg.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 14 26

   * - Analysis
     - Load
     - Unity-gain frequency
     - Phase margin
     - Further figure
   * - (a) VOUT to SENSE, Cc from VOUT
     - 10 mA
     - 3.33 MHz
     - 106.3 deg
     - Loop gain 49.2 dB at 10 kHz, one crossing
   * - (a) VOUT to SENSE, Cc from VOUT
     - 0.1 mA
     - 5.06 MHz, and 15.7 MHz at the last crossing
     - 111.3 deg, and 66.9 deg at the last crossing
     - Loop gain 51.9 dB at 10 kHz
   * - (b) Inner Cc loop alone
     - 10 mA
     - 22.7 MHz
     - 83.5 deg
     - Loop gain 10.5 dB at 1 MHz. Closed loop -2.2 dB at 1 MHz and at
       most -2.2 dB, at 10.4 MHz, so no peak
   * - (b) Inner Cc loop alone
     - 0.1 mA
     - 14.8 MHz
     - 31.7 deg
     - Loop gain 28.6 dB at 1 MHz. Closed loop -0.1 dB at 1 MHz and
       5.3 dB at 14.8 MHz
   * - (c) VOUT to SENSE, Cc from SENSE
     - 10 mA
     - 32.2 MHz
     - 64.8 deg
     -
   * - (c) VOUT to SENSE, Cc from SENSE
     - 0.1 mA
     - 18.7 MHz
     - 17.9 deg
     -

At 10 mA the case does not hold in the model. The 120 ohm load and the
2 kohm of the pass device put a pole at 1/(2π · 113 ohm · 30 pF) = 47 MHz
next to the filed pole pair near 36 MHz, and they damp it. The inner loop
gain is only 10.5 dB at 1 MHz, and the closed inner loop has no peak. The
filed damping of 0.11 leaves that load out.

At 0.1 mA the case holds in the model. The inner loop alone has 31.7
degrees and a closed-loop peak of 5.4 dB over its in-band level. Probe (a)
reads 111.3 degrees at its first crossing and 66.9 degrees at a second
crossing that the inner resonance raises above 0 dB, so the pm row would
pass at either. With SENSE tied to VOUT at the load, moving Cc to SENSE
leaves the closed loop unchanged. Probe (c) therefore reads the same
regulator as probe (a), and its 17.9 degrees is the margin of that
regulator. With the assumed values the pm row would fail at 0.1 mA on a
probe that cuts the Cc path, so the sizing of Cc and the cascode has to
reach 45 degrees there.

The model leaves out the gate-drain capacitance of the pass device. It is
a further path from VOUT to the pass gate that no probe at the SENSE pin
can cut.

4 States
========

The states used in sections 2 and 3 are defined below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - State
     - Meaning
   * - planned
     - The row, fault, test or run that covers the finding is named and is
       not built yet. signoff/pending lists what it waits for.
   * - passing
     - The covering check runs in this release and passes.
   * - listed miss
     - The covering check runs and does not catch the case. The miss stays
       on the printed list with its reason.

Finding 4 is passing. Findings 1 to 3 and 5 to 10 and case S1 are
planned. No row is a listed miss.

The planted faults of makhv architecture, section 8.4, are listed below
with the check that must catch each. Those that no finding names are listed
too.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Fault
     - Caught by
     - Named in
     - State today
   * - no_comp_cap
     - spec:pm
     - S1
     - planned
   * - tail_doubled
     - spec:iq
     - finding 2
     - planned
   * - sense_ratio_halved
     - spec:flag_short
     - finding 10
     - planned
   * - fb_short
     - lvs
     - none
     - planned
   * - pass_spacing_cut
     - drc
     - none
     - passing
   * - ring_segment_removed
     - the project's ring check
     - none
     - passing
   * - matched_finger_shifted
     - the project's centroid check
     - none
     - passing
