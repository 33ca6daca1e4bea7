=========================
makhv design review table
=========================

1 Purpose and sources
=====================

This table answers each finding of Design review of the plan, each case of
the second review of the plan, which is filed as a project issue, and each
finding of Review of the compensation change, of Review of the adaptive
bias change, of Review of the blocks and campaign plan, of Review of the
sized schematic and of Review of the built schematic before layout.
Every row gives the failing case, what the design does about it, the
row, fault, test or run that covers it, and its state in this release.
The design is cited from makhv architecture and the limits from the
rows of the ldo specification table.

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
     - Spec row iq at ff_hot and ff_hot_low, and iq_mc at ff_hot, met on
       the schematic in the sign-off run of doc/sizing.rst, section 8. The
       sizing prediction test, tests/sizing.test, holds the predicted Iq
       against one simulation and passes. The start-up bench, signoff
       bench startup, started the core at both ramps and every corner in
       the sign-off run of doc/benches.rst.
     - met on the schematic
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
     - Planted fault tail_doubled, tests/faults/tail_doubled.patch,
       which must fail spec:iq. The OTA still draws twice its tail after
       the change of doc/sizing.rst, section 2. The fixed tail is now
       4.7 uA, sized for the light-load margin, and with the self-test
       path in the schematic the fault lifts Iq only to 46.0 uA at
       ff_hot. tests/tail_doubled.test records the miss, and the fault
       gets its [[fault]] entry once it is caught.
     - listed miss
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
     - The sense cascode has its own well on sense_drain, 22 fingers of
       5/0.5 um, and its gate sat at 0.407 V at 12 mA and tt in run S2
       of doc/self_test.rst. Spec rows flag_healthy and flag_trip_ilo,
       met on the schematic at ss_cold and every other corner in run F of
       doc/self_test.rst, section 5, the low trip at 2.33 mA at ss_cold.
       The stretch row sense_error, met at 0.048 to 0.110 %.
     - met on the schematic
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
     - Large loads with matched sinks, four fingers of 2/10 um for the
       load and eight and four for the sinks, and a 40/5 pair. The
       sizing script computes the offset from the pair and from the
       relative current error of every mirror device (section 5.2), and
       its bank search stops at the 8 mV budget.
     - Spec row vout_mc, met on the schematic at 1.1887 to 1.2084 V at 3
       sigma in the sign-off run of doc/sizing.rst, section 8. The sizing
       prediction test, tests/sizing.test, holds the predicted offset
       against 30 mismatch samples and passes.
     - met on the schematic
   * - 6
     - A fixed source between VOUT and SENSE sets VOUT relative to the
       regulated SENSE. A sample at 1.185 V puts the 1.16 V inside case at
       1.145 V, below a trip allowed at 1.155 V, and a healthy part reads
       FAIL.
     - moderate
     - A controlled source of the test voltage less V(SENSE) sets VOUT
       absolutely, and the flag bench prints the VOUT reached (section
       8.5). The bench uses a linear source, because the product form
       found no operating point at -40 C.
     - Spec rows flag_vwindow, flag_trip_vlo and flag_trip_vhi, met on
       the schematic at every corner in run F of doc/self_test.rst, and
       the reached VOUT of every forced case within 5 uV of its level.
       The flag bench tests, tests/flag.test, hold the reached VOUT to
       the test voltage within 1 mV on a stand-in, also with SENSE
       regulated to 1.22 V, and pass.
     - met on the schematic
   * - 7
     - The 120 kohm of the divider at the OTA input gate made a pole at 6.5
       to 7.1 MHz in a kit ac run. It costs 16 to 29 degrees at a crossover
       of 2 to 4 MHz and left about 39 degrees at ff_hot against 45.
     - moderate
     - A feed-forward Cff of cap_cmim across R1, with R1·Cff at least
       R2·C_FB. The phase-margin prediction includes the pole and Cff
       (section 4.4).
     - Spec rows pm at ff_hot and ff_hot_low, and pm_mc at ff_hot, met
       on the schematic in run D of doc/sizing.rst at 50.3, 50.8 and
       49.6 degrees at 0.1 mA. Cff holds R1·Cff equal to R2·C_FB. The
       loop model carries the feedback node, Cff and the body
       capacitance of the divider, and tests/sizing.test holds its
       margin within 10 degrees of the loop bench at tt, ss_cold and
       ff_hot, where it came within 5 degrees, and passes.
     - met on the schematic
   * - 8
     - Thirty samples that must all pass show only about 2 sigma. A trip
       point 2 sigma from its test point passes all 30 samples half the
       time, and corner runs carry no mismatch, so nothing held the trip
       tolerances.
     - moderate
     - The flag bench finds the four trip points in every run, by dc
       sweeps up and down in place of the bisection of section 8.5, for
       runtime (doc/self_test.rst, section 4). The rows hold them between
       their test points at every corner and at 3 sigma of 30 samples,
       and the all-samples row is dropped.
     - Spec rows flag_trip_ilo, flag_trip_ihi, flag_trip_vlo and
       flag_trip_vhi, met on the schematic at every corner in run F of
       doc/self_test.rst, and their _mc rows, met at tt, ss_cold and
       ff_hot, the VOUT trips within 1.1348 to 1.2717 V at 3 sigma. The
       sizing script stops when a predicted trip with its predicted
       3 sigma spread leaves its test points.
     - met on the schematic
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
       wrong by a patch to a scratch copy of the stand-in regulator
       prints 9, and passes. Spec row flag_short, met on the schematic at every corner
       in run F of doc/self_test.rst. The planted fault
       sense_ratio_halved, which must fail spec:flag_short, is caught
       in run D2 of doc/sizing.rst and read short_fail 0 at tt and
       ss_cold in the runs of doc/self_test.rst, section 7.
     - met on the schematic

The specification runs the rows vout_mc, iq_mc, pm_mc, psrr_mc and the four
flag_trip_*_mc rows at 3 sigma of 30 mismatch samples at tt, ss_cold and
ff_hot, and the row undershoot_mc at tt and ss_cold. For findings 1 and 7,
the corner ff_hot is therefore held both without and with mismatch, by iq
and iq_mc and by pm and pm_mc. The corner ff_hot_low is held by iq and pm
only, without mismatch.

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
     - Spec rows pm at 0.1, 1 and 10 mA at every corner, and pm_mc, read
       by the loop bench bench/loop.sp, whose Tian probe between VOUT
       and SENSE cuts the divider and the Cc path. Both are met on the
       schematic in run D, least 49.1 and 49.6 degrees. The planted
       fault no_comp_cap, tests/faults/no_comp_cap.patch, leaves Cc out
       and fails spec:pm. The converse case, a probe that cuts both
       paths while the closed loop rings, was found on the way and is
       covered in doc/loop.rst.
     - met on the schematic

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

4 Findings of the review of the compensation change
===================================================

Review of the compensation change examined the change that followed case
S1, in which Cc returns from SENSE, the cascode pole is sized against the
inner loop and mismatch runs at three corners. Its three findings are
answered below. The sections given in the fix column are those of makhv
architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 11
     - At 0.1 mA with kit values (pass gm 1.45 to 1.83 mS, 0.5 pF at the
       gate, 30 pF), a cascode pole three times above the inner crossover
       at Cc = 2 pF takes 1.16 to 1.46 mS of cascode gm. That is 52 to
       55 uA of branch current, more than the whole quiescent budget. The
       model gave 26 to 31 degrees at 0.1 and 1 mA, and with an OTA of
       100 uS no Cc from 0.3 to 2 pF reached 45 degrees at all three
       loads.
     - serious
     - Cc is chosen in a window of about 0.5 to 0.9 pF, with the cascode
       pole gm_cas / Cc at least three times above the inner crossover at
       every load. gm_ota is held at or below 0.3 times gm_cas at every
       corner, and the margin is predicted on the probe that cuts both
       paths with the pole of the OTA output mirror included. With 0.6 pF
       and a 10/2 pair at 5 uA the model gave 53 to 60 degrees. A fixed
       bias held only 41 to 45 degrees in the transistor-level loop, so
       the OTA tail grows with the load, as findings 14 to 18 describe
       (section 4.4).
     - Spec rows pm and pm_mc, met on the schematic in run D, least 49.1
       and 49.6 degrees, on the probe that cuts both paths. Cc is 0.714
       pF and gm_ota/gm_cas at most 0.248. The cascode pole reaches
       three times the inner crossover only at 0.1 mA, 1.67 to 2.64
       times at 1 and 10 mA, and the sizing report says so.
       tests/sizing.test holds the predicted margin within 10 degrees of
       the loop bench and passes. The second simulation at tt and 0.1
       mA, tests/margin_second.test, reads the margin from the
       closed-loop and the cut output impedance by Blackman's formula
       within 1.5 degrees of pm_deg and passes; its small load step is a
       listed miss, see doc/loop.rst. Planted fault no_comp_cap fails
       spec:pm.
     - met on the schematic
   * - 12
     - The input pair stays in saturation only while its drain is below
       0.6 V plus the magnitude of its threshold. In kit runs at tt, at
       ff, 85 C and 3.0 V, and at ss and 85 C, a 10/2 pair at 5 uA over
       4/20 diode loads had 0.31 to 0.48 V above Vdsat with its n-well at
       VIN. With the well tied to
       its source, as the headroom remedy of the change had it, this fell
       to -0.10 to +0.07 V. Loads of larger W/L would nearly double the
       load offset.
     - serious
     - The n-well of the pair stays at VIN, whose back bias raises the
       magnitude of its threshold and gives the headroom, and the remedies
       are removed. The sizing
       script stops when any OTA or bias device has less than 0.1 V above
       Vdsat at ss_cold, ss_hot or ff_hot_low (section 4.4).
     - The saturation check of sizing/ldo.tcl at 0.1 mA and at 10 mA,
       with a case just past its 0.1 V limit in tests/sizing.test, both
       passing. Spec rows vout and iq, met on the schematic at every
       corner.
     - passing
   * - 13
     - Mismatch load steps at three corners make 90 transients. At the
       only cost measured so far, 46 s of CPU for a 25 us window on a toy
       loop, they take 69 core-minutes, about the whole of the 35 minutes
       on two cores that sign-off has in the 60-minute CI budget.
     - serious
     - The mismatch load steps run at tt and ss_cold only, 60 transients,
       and the dc, loop, psrr and flag trip rows keep three corners. One
       load step on the extracted netlist, with a short fixed window, must
       take no more than about 10 s of CPU. The run counts of every bench
       are listed in section 5.4 and the mismatch corners in section 8.3.
     - doc/runtime.rst, which holds the measured time of every bench and
       of the whole sign-off on two cores. One load step on the schematic
       takes about 2 s of CPU. The load step on the extracted netlist
       waits for the layout.
     - planned

5 Findings of the review of the adaptive bias change
====================================================

Review of the adaptive bias change examined a first form of the adaptive
bias. In it an NMOS sink at the source of the output cascode pulled a copy
of the load current through the cascode, and an equal PMOS source fed the
copy into the pass gate. Its five findings ruled that form out, and the
plan now adds the copy to the OTA tail. The findings are answered below.
The sections given in the fix column are those of makhv architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 14
     - The OTA turns any difference between the sink and the source at
       the pass gate into a VOUT error through its 34 uS, about 60 mV per
       uA at 10 mA. A 1 % difference of a 100 uA copy put VOUT at 1.257 V
       and at 1.138 V at tt. Without trim the chain of real devices lost
       regulation at 10 mA, with VOUT at 0.50 to 0.77 V, because the drain
       of the sink sits at the cascode source while the rest of the chain
       sits near 2.6 V.
     - serious
     - No current is balanced at the pass gate. The copy enters the OTA
       tail, so every extra current flows through the matched branches of
       the OTA (section 4.4).
     - Spec rows vout and vout_mc at 10 mA, met on the schematic in run
       D at 1.1968 V and 1.1887 to 1.2084 V at 3 sigma. No current is
       balanced at the gate. The offset prediction of sizing/ldo.tcl is
       made at 0.1 mA only.
     - met on the schematic
   * - 15
     - The copy path followed VIN. With the trimmed chain at 10 mA the
       PSRR at 10 kHz was 13.2 to 13.6 dB at tt, at ss and 85 C and at ff
       and 85 C, where it was 60 to 71 dB without the copy. At ff and
       85 C VOUT moved by 126 mV as VIN went from 3.0 to 3.6 V.
     - serious
     - The copy enters the OTA tail, where a change of VIN is common mode
       to the input pair (section 4.4).
     - Spec rows psrr and psrr_mc, met on the schematic with a least of
       43.5 dB at ss_cold and 43.3 dB at 3 sigma. Stretch row
       line_regulation met. Stretch row line_transient, run by the
       sign-off, is missed at ss_cold with 61.8 mV and at sf_cold against
       50 mV (doc/benches.rst).
     - met on the schematic
   * - 16
     - The copy path closed a positive loop. With the source at 0.85 times
       the sink, a VIN ramp of 1 us into 120 ohm latched VOUT at 2.73 V at
       tt and at 2.14 V at ss and 85 C. More gate drive gave more net sink
       current at the gate than the 10 uA of the OTA could take back.
     - serious
     - The adaptive tail puts no current on the pass gate whose sign
       depends on a mismatch (section 4.4).
     - The start-up bench at both ramps and every corner (signoff bench
       startup), where VOUT settled within 2 % of 1.20 V at every corner
       and stayed there. Spec row vout_mc, met on the schematic.
     - met on the schematic
   * - 17
     - With its gate at a fixed voltage, the output cascode at 105 uA
       pulled its source down to 0.57 V at ss. The 4/20 output sink then
       had -0.02 V above Vdsat at ss and 85 C.
     - moderate
     - The cascode gate comes from a replica cascode on a replica of the
       output sink that carries the same adaptive current. The 0.1 V
       saturation rule applies at 10 mA at ss_hot and ss_cold as well as
       at 0.1 mA (section 4.4).
     - The replica stack of doc/sizing.rst, section 2, and the
       saturation check of sizing/ldo.tcl at 10 mA, with its case just
       past 0.1 V in tests/sizing.test. The least margin at 10 mA is
       0.266 V on the sinks at ff_hot_low and 0.269 V on the cascode at
       ss_hot.
     - passing
   * - 18
     - For the step from 0.1 to 10 mA the undershoot was 96.5 mV at tt and
       113 mV at ss and 85 C without the copy, and 124.6 mV and 138 mV
       with the real copy path, before any parasitics. The lowest point
       falls 50 to 80 ns into the edge, while the copy still carries a few
       uA, which ideal sources of fixed value cannot show.
     - moderate
     - The undershoot is judged only with the real copy path and only
       after extraction, at ss_hot among the corners (section 10).
     - Spec rows undershoot and undershoot_mc, read by the load_step bench
       with the real copy path. On the schematic the greatest is 120.3 mV
       at ff_hot_low and 107.9 mV at ss_hot, and 100.0 mV at 3 sigma at
       tt. The rows stay open until they are read on the extracted
       netlist.
     - met on the schematic

The row undershoot_mc runs at tt and ss_cold, so the undershoot at ss_hot
named for finding 18 is held at its corner without mismatch.

6 Findings of the review of the blocks and campaign plan
========================================================

Review of the blocks and campaign plan read sections 6.3 and 8.6 of makhv
architecture with the project's measured areas and times. Its five
findings are answered below. None of the parts that they cover is built
in this release yet, and each waits in signoff/pending under the row
named in its covering column.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 19
     - With wire resistance extracted, terminals sit on net pieces, the
       pass bank becomes 90 renumbered fingers, the ladder's inner
       junctions carry no schematic name, and a fault in a repeated
       comparator would edit all four copies. The campaign stops at its
       first open or shorts a net that does not exist.
     - serious
     - Faults go into the flattened schematic netlist one copy at a time,
       because the sort test is DC. One check holds the healthy schematic
       against the extracted netlist at the sort condition (section 8.6).
     - The fault-list test and the missing-site test of the campaign
       (row release1:check:fault_list). The healthy schematic against
       extracted check (row release1:check:campaign_extracted).
     - planned
   * - 20
     - A dc bench run costs 1.4 s of CPU, mostly in parsing. About 1,200
       faults take 14 minutes on two cores on the schematic alone, and 25
       to 40 minutes with the later blocks and the dummies.
     - serious
     - Every fault site is built into one netlist that each worker parses
       once, and each fault is an alter and one operating point. The unit
       and parametric lists and the random draw run outside CI (sections
       5.4 and 8.6).
     - The campaign's time in doc/runtime.rst against 10 minutes on two
       cores (rows release1:bench:campaign and release1:study:campaign).
     - planned
   * - 21
     - A short of one of 68 divider segments moves VOUT by 17.6 mV, inside
       the window, and no DC observable sees an open MIM unit. Forty
       dummies with the gate on the source add 240 faults, 160 of which
       change nothing, and coverage is capped at 69 %.
     - serious
     - The catastrophic list faults each device as the schematic draws
       it. Unit faults form a list of their own whose coverage is printed
       beside it. A short across terminals that the circuit already joins
       is printed apart and not injected (section 8.6).
     - The generator's count test (row release1:check:fault_list) and the
       campaign report with device and unit coverage (row
       release1:bench:campaign).
     - planned
   * - 22
     - Built straight from the signed-off instances, the blocks come to
       about 24800 um2 against 20000 um2. The window comparators with 2/20
       loads take 6300 um2 alone.
     - serious
     - Short NMOS units outside the OTA's offset budget, one shared
       common-centroid row for the comparator loads, folded rows, MIM over
       the OTA and the bias, and the block boxes summed against 20000 um2
       before the top is placed (section 6.3).
     - The block area table of the block cells (row
       release1:layout:blocks) and spec row area.
     - planned
   * - 23
     - Four blocks in the loop at 5 degrees and 15 mV each allow 20 degrees
       and 60 mV, more than the margins that the schematic leaves above
       45 degrees and under 150 mV.
     - serious
     - One extraction budget for all blocks, the schematic's least margin
       less 45 degrees less three mismatch sigma, and 150 mV less the
       worst undershoot less three sigma. It is judged with every block
       extracted together at ff_hot and 0.1 mA and at ss_hot and ss_cold
       and 10 mA (section 6.3).
     - The run with every block extracted (row
       release1:study:extraction_budget), then spec rows pm and
       undershoot on the extracted top.
     - planned

7 Findings of the review of the sized schematic
===============================================

Review of the sized schematic ran the schematic of the sizing issue
through a Tian probe between VOUT and SENSE and through the 1 us load
step, with copies that each changed one thing. Its three findings are
answered below. The sections given in the fix column are those of makhv
architecture, and the design is described in doc/sizing.rst, section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 24
     - With the fixed tail at the top of the Iq budget, the margins at
       0.1, 1 and 10 mA were 41, 56 and 41 degrees at tt, 55, 52 and 39
       at ss_cold and 31, 60 and 44 at ff_hot, against 58 to 93
       predicted. At ff_hot and 0.1 mA the gain stayed within 10 dB of
       unity from 3 to 10 MHz.
     - serious
     - The fixed tail is 4.7 uA, the largest that the Iq budget allows
       once the copy is in, and the copy of the second sense unit adds up
       to 39 uA at 10 mA (section 4.4). The reference half of the pair
       folds into the cascode source, so that its signal passes no mirror
       pole, and the loop model carries the current-source load of the
       benches, the junctions and the divider's body capacitance.
     - Spec rows pm and pm_mc, met on the schematic in run D of
       doc/sizing.rst, least 49.1 and 49.6 degrees, with one unity
       crossing at every corner and load. The 55 degrees that the design
       aims at are not reached. tests/sizing.test holds the prediction
       within 10 degrees of the loop bench, and it came within 5.
     - met on the schematic
   * - 25
     - At 0.1 mA, Cc of 0.46 pF gave -14 to -18 degrees and removing Cff
       about 0 degrees, and Cc of 1.15 pF gave 63 to 72 degrees at
       0.1 mA but 39 to 48 at 1 and 10 mA.
     - moderate
     - Cc and the copy's degeneration are chosen together by the least
       predicted margin over every corner and load, the largest Cc within
       3 degrees of the best. Cff holds R1·Cff equal to R2·C_FB (section
       4.4).
     - Spec rows pm and pm_mc at every corner they name, met on the
       schematic with Cc of 0.714 pF and Cff of 0.605 pF. Planted fault
       no_comp_cap fails spec:pm.
     - met on the schematic
   * - 26
     - A copy of I_load / 400 added to the tail over the 4/20 loads left
       the loop without gain at 10 mA at ss_hot and 3.0 V, and the load
       step fell by 1.9 to 2.9 V. At ff_hot the step read 151 mV.
     - serious
     - The loads are 2/10 um fingers sized with the copy at 10 mA, the
       copy is compressed by rppd degeneration, and the replica moves the
       cascode source with the adaptive current (section 4.4).
     - The saturation check of sizing/ldo.tcl at 10 mA at ss_hot, ss_cold
       and ff_hot_low, least 0.266 V, with its case just past 0.1 V in
       tests/sizing.test. Spec row vout at 10 mA, met on the schematic at
       1.1968 V and above. Spec rows undershoot and undershoot_mc, met on
       the schematic with 120.3 mV at ff_hot_low.
     - passing

8 Findings of the review of the built schematic
===============================================

Review of the built schematic before layout read the schematic with the
self-test path against the budgets of the layout steps, and ran the
project's benches and readers on a regulator that the project did not
design. Its ten findings are answered below. The sections given in the
fix column are those of makhv architecture. Run G is the sign-off step
of run D of doc/runtime.rst, .ci/run on a clean clone of commit 9b95a75,
and its figures are those of doc/benches.rst, doc/loop.rst and
doc/self_test.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - State today
   * - 27
     - Extraction splits the 79 banks of the schematic into 287 fingers,
       and a finger-split copy ran about 5 times slower, which would take
       the spec check past the CI budget.
     - serious
     - The dc bench reads its five operating points from one sweep, the
       flag bench reads its cases on coarse sweeps and resolves each trip
       in one run of fine legs, and the start-up windows are sized by
       count. The top's extraction is chosen from the bench times on
       the split copy and on the extracted blocks (section 5.4).
     - doc/runtime.rst gives the CI time, the spec check before and after
       the cut, and one run of every bench on the schematic and on the
       finger-split copy, with the projection for an extracted top. The
       times on extracted blocks wait for the block cells.
     - planned
   * - 28
     - The extraction budget was judged at corners where the built
       schematic is not worst.
     - serious
     - The budget is a ratio judged at the worst corner of each row, and
       the pass-gate net is held to about 80 fF (section 6.3).
     - The run with every block extracted, which waits for the block
       cells, then the spec rows on the extracted top.
     - planned
   * - 29
     - The schematic as built counts 148 rhigh segments and 287 MOS
       fingers, 20600 to 23000 um2 with routing and the outer ring.
     - serious
     - The sizing script prints the area estimate of every block and stops
       above 16000 um2, with the rhigh count cut first (section 5.3).
     - The area stop of the sizing script and its tests, which wait for
       the sizing by block, and spec row area.
     - planned
   * - 30
     - A hard short draws 58 mA from VIN with nothing to limit it.
     - moderate
     - The straps and vias of the pass array are sized for the
       short-circuit current at sort (section 6.3).
     - The strap widths of the pass block in its datasheet, which wait for
       the block cells.
     - planned
   * - 31
     - Ten NMOS of L = 20 um lie outside the kit model's range of 10 um.
     - moderate
     - Every NMOS longer than 10 um becomes a series stack (section 6.3).
     - The stacked devices of the sizing by block and LVS of every block.
     - planned
   * - 32
     - An operating point at 10 mA could latch with VOUT below ground and
       the pass device off, and the benches read that state.
     - serious
     - Every bench load is the sink load_sink of bench/defaults.spice,
       which draws nothing at or below ground. The loop, psrr, noise,
       load-step and line-step benches fail when VOUT at their operating
       point lies outside 1.14 to 1.26 V (section 8.2).
     - tests/regulation.test runs each of those five benches on a latched
       stand-in, which each refuses, puts VOUT just inside and just
       outside both band edges, and holds the sink at and below ground.
       The campaign's healthy-point check waits for the campaign.
     - passing
   * - 33
     - The loop reader printed a margin of 273.4 degrees for a
       positive-feedback loop, and signoff counted the load as met.
     - serious
     - The first row of the table must have a gain above 0 dB and a phase
       within 90 degrees of 0, and every margin must lie within -180 to
       180 degrees (section 8.2).
     - tests/loop_margin.test, cases 7.1 to 7.17 and 8.1 to 8.6, including
       the latched shape, a phase starting at +179.4 and -179.4 degrees
       and a margin just past each bound. In run G the reader refused 6
       of the 270 mismatch runs of row pm_mc, as doc/loop.rst, section 2
       describes, and signoff/pending keeps the row open.
     - passing
   * - 34
     - The step reader gave undershoot and overshoot figures for a
       response that rang or oscillated through a whole segment.
     - serious
     - Over the last microsecond of each segment, after the rise and after
       the fall, VOUT must span no more than 1 mV, and the reader fails
       with the segment named otherwise (section 8.2).
     - tests/step_response.test, cases 8.1 to 8.20, including a response
       that oscillates through a segment and spans of 0.99, 1.00 and
       1.01 mV after each edge of the load and the line step.
     - passing
   * - 35
     - PASS read high in dropout during a slow supply ramp at a load that
       must read FAIL.
     - moderate
     - The flag datasheet states that PASS is valid only with VIN inside
       3.0 to 3.6 V and settled, with the measured ramp behaviour. A
       dropout condition in the AND is not designed in this release
       (section 4.6).
     - The start-up bench prints the time PASS reads high at 0.1 mA during
       each ramp, and doc/self_test.rst, section 8 gives the figures of
       run G. tests/regulation.test, cases 4.1 to 4.3, holds the count
       against a hand count.
     - passing
   * - 36
     - A leak below the current window's margin passes, and every trip was
       the midpoint of one sweep step.
     - moderate
     - The flag bench resolves each trip both ways in fine legs of 2 uA and
       0.2 mV and prints it to half that step. The campaign's parametric
       list carries resistive shorts at several values (section 8.5).
     - doc/self_test.rst states the resolution as 1 uA and 0.1 mV, and
       tests/flag.test, cases 2.5, 2.6 and 9.1 to 9.18, holds the
       reader's fine legs. The leak part waits
       for the campaign.
     - planned

9 States
========

The states used in sections 2 to 8 are defined below.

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
   * - met on the schematic
     - The covering rows pass on the schematic at every corner they name,
       and the covering tests pass. The rows stay in signoff/pending until
       the layout is extracted.
   * - listed miss
     - The covering check runs and does not catch the case. The miss stays
       on the printed list with its reason.

Findings 4, 12, 17, 26 and 32 to 35 are passing. Findings 1, 3, 5 to 8,
10, 11, 14 to 16, 18, 24 and 25 and case S1 are met on the schematic.
Finding 2 is a listed miss. Findings 9, 13, 19 to 23, 27 to 31 and 36
are planned.

The planted faults of makhv architecture, section 8.4, and the second
tail patch, tail_whole_doubled, are listed below with the check that
must catch each. Those that no finding names are listed too.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Fault
     - Caught by
     - Named in
     - State today
   * - no_comp_cap
     - spec:pm
     - S1, findings 11 and 25
     - passing
   * - tail_doubled
     - spec:iq
     - finding 2
     - listed miss
   * - tail_whole_doubled
     - spec:iq, by 13 nA at ff_hot
     - finding 2
     - passing
   * - tail_whole_doubled_vout, the same patch
     - spec:vout, by 20.1 mV at ff_hot_low
     - finding 2
     - passing
   * - sense_ratio_halved
     - spec:flag_short
     - finding 10
     - passing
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
