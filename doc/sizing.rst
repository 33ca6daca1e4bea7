==================
makhv hand sizing
==================

1 Design
========

sizing/ldo.tcl sizes the regulator by hand equations on the kit's own
device data and writes its transistor-level schematic. It runs in tclsh
and reads three inputs. The limits come from the ldo specification table,
the application and budget figures from the input table sizing/ldo.inputs,
and the device data from the kit sweeps under build/sizing/sweep. It writes
the schematic build/sizing/ldo.spice, the design sense ratio for the flag
bench in build/sizing/ldo_bench.spice, a Tcl file of sizes and
predictions build/sizing/ldo_sizes.tcl, and a report that `make netlist`
keeps in build/sizing/ldo.report.

The schematic holds the pass array with both sense units, the feedback
divider with Cff, the master bias, the forcing amplifier with its beta
multiplier and start-up, the error amplifier with its adaptive tail and
the replica that sets its cascode gate, and Cc from SENSE into the
cascode source. It also holds the self-test path, the sense path, the
window ladder, the four comparators and the PASS driver, whose sizing
doc/self_test.rst gives. Every device is a kit primitive of the 3.3 V
set, written as one kit device per bank with the kit's ng, and every
PMOS names its well net.

The figures below come from runs on this machine after the self-test
path was added. The runs of commit c2a936d, before it, are named too,
because other documents cite them. The path moved the predicted margins
of section 7.2 by at most 0.2 degrees.

- Run S2 is `make netlist` at commit 565c738, which sweeps the kit and
  runs the sizing script.
- Run D2 is the sign-off run of section 8, at commit dfc573e.
- Run T2 is tests/sizing.test on the schematic of run S2 (section 9).
- Run S, run D and run T are `make netlist`, `signoff run
  signoff/ldo.toml` and `tclsh tests/all.tcl` at commit c2a936d.
- Run F is `tclsh tests/tail_doubled.test` at commit 825d4a4 (section
  11). Its schematic comes from `make sweeps netlist` at commit 6cf1762,
  whose sizing report gives the figures of run S2 in sections 6 and 7.
- Run W is `signoff sim signoff/ldo.toml dc --samples 0 -j 2` in a copy
  of the project whose build/sizing/ldo.spice is the healthy or a
  patched schematic of run F, with `--at iload=100u` for all three and
  `--at iload=10m` for the healthy and the whole-tail schematics.

2 Error amplifier
=================

The error amplifier is a current-mirror OTA with a PMOS input pair, after
makhv architecture, section 4.4, with the three changes below.

- The second sense unit of the pass array drains into a diode of the
  copy mirror. An NMOS mirror with rppd degeneration in its source and a
  PMOS mirror carry the copy into the OTA tail, so the tail grows with the
  load. The degeneration compresses the copy at the heavy load, where the
  NMOS loads would otherwise leave saturation.
- The cascode gate comes from a replica stack, a diode-connected cascode
  finger on a diode-connected level finger. It is fed by the master bias
  and by a branch of the copy, so the cascode source follows the adaptive
  current as the output sink's Vdsat does.
- The reference half of the input pair drains straight into the cascode
  source, and the fb half drives the NMOS diode load. The fb-side sink has
  twice the load's fingers, and a second cascode on the reference-side sink
  feeds the PMOS output mirror. The reference half's signal then reaches
  the pass gate without passing a mirror pole. At balance the sink draws
  the whole tail, the reference half supplies half of it, and the cascode
  and the PMOS mirror each carry half, so the OTA still draws twice its
  tail and a doubled tail still shows in Iq (makhv architecture, finding
  2). The matching cascode on the reference side gives both sinks the same
  drain voltage, which removed a systematic offset of up to 7 mV.

The reason for the folded reference half is the speed of the NMOS
mirror. Loads large enough for the offset budget put the mirror pole
near the crossover at 0.1 mA, and the closed loop then rang at 4 MHz
with a damping of 0.2, although the probe between VOUT and SENSE read 67
degrees. doc/loop.rst gives the study, the probes and the second
simulations.

3 Inputs
========

The inputs that the specification table does not hold are listed below.
Each is a number with its unit, and the script refuses a line without a
unit, with a unit of the wrong kind, with an unknown name or twice.

.. list-table::
   :header-rows: 1
   :widths: 32 16 52

   * - Input
     - Value
     - Use
   * - load_capacitance
     - 30 pF
     - Load of the loop model
   * - reference_voltage
     - 0.6 V
     - VREF, the master bias and the divider ratio
   * - load_current_min, _mid, _max
     - 0.1, 1, 10 mA
     - Loads of the predictions and of the saturation check
   * - trip_current_low, _high
     - 2.5, 7.5 mA
     - Nominal current trips of the self-test path
   * - trip_voltage_low, _high
     - 1.14, 1.26 V
     - Nominal VOUT trips of the self-test path
   * - iq_budget
     - 40 uA
     - The design's own budget of makhv architecture, section 5.1
   * - saturation_margin
     - 0.1 V
     - Least Vds above Vdsat of an OTA or bias device
   * - ota_offset_budget, divider_offset_budget
     - 8 mV, 7 mV
     - 3 sigma budgets at VOUT of section 5.2
   * - pass_drive_max
     - 1.6 V
     - Source-gate voltage of the pass array at 10 mA, weakest corner
   * - divider_current, divider_area_min
     - 2 uA, 400 um2
     - Divider current at tt and body area of each half
   * - bias_current
     - 2.3 uA
     - Master bias current, VREF across the bias rppd
   * - feedforward_ratio, fb_wiring_capacitance
     - 1, 20 fF
     - R1·Cff over R2·C_FB, and wiring at the feedback node
   * - multiplier_current, multiplier_ratio
     - 0.5 uA, 4
     - Beta multiplier of the forcing amplifier
   * - cascode_gm_ratio_max, cascode_pole_factor
     - 0.3, 3
     - Rules of section 4.4 for the cascode
   * - compensation_min, compensation_max
     - 0.5 pF, 0.9 pF
     - Window of Cc
   * - margin_target
     - 55 deg
     - Margin the tail search aims at
   * - margin_tolerance
     - 3 deg
     - Band below the best predicted margin in which the largest Cc is kept
   * - ladder_current
     - 1.5 uA
     - Window ladder current at tt that its segment count starts from
   * - sense_headroom_current
     - 12 mA
     - Load up to which the sense cascode must stay saturated

The reserves for the blocks not built yet are gone from the table,
because the self-test path is now in the schematic and in the predicted
Iq.

4 Kit sweeps
============

`make sweeps` runs sizing/sweep.tcl, which runs the decks sizing/nmos.sp,
sizing/pmos.sp and sizing/passives.sp at tt, ss_cold, ss_hot, ff_hot and
ff_hot_low, one folder and one ngspice thread per corner. Each transistor
table holds one finger over source-referred vgs, vds and back bias up to 3.2 V, with
its drain current, gm, gds, gmb, Vdsat, threshold, cgg, cgd, and the
drain and source junction capacitances cjd and cjs of the ng = 1 finger.
The units swept are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 46

   * - Unit
     - Model
     - W/L (um)
     - Use
   * - pass
     - sg13_hv_pmos
     - 4/0.45
     - Pass array and sense units
   * - pmos_unit
     - sg13_hv_pmos
     - 5/2
     - Master, tail, copy mirror, forcing amplifier, multiplier
   * - pmos_mirror
     - sg13_hv_pmos
     - 5/5
     - Input pair, PMOS output mirror, replica feed, tails, pairs and
       pull-ups of the self-test path
   * - pmos_short
     - sg13_hv_pmos
     - 5/0.5
     - Sense cascode, flag logic and PASS driver
   * - bleed
     - sg13_hv_pmos
     - 0.5/200
     - Pull-up of the start-up branch
   * - nmos_unit
     - sg13_hv_nmos
     - 2/20
     - Forcing amplifier and comparator loads
   * - nmos_short
     - sg13_hv_nmos
     - 5/0.5
     - Cascodes, replica, follower, multiplier, start-up switches,
       comparator switches and flag logic
   * - nmos_load
     - sg13_hv_nmos
     - 2/10
     - OTA load and sinks, sense amplifier loads
   * - nmos_copy
     - sg13_hv_nmos
     - 5/2
     - Mirror of the adaptive-tail copy

The passive table holds the sheet and end resistance of rhigh at 1.6 um
and of rppd at 0.5 and 2 um, the resistance of the rhigh and rppd
segments, the capacitance of one rhigh segment to its body, and the area,
edge and unit capacitance of cap_cmim. The units pmos_mirror, pmos_short,
bleed, nmos_short, nmos_load and nmos_copy have no leaf cell yet. The kit
states an NMOS length range up to 10 um, which nmos_load meets and
nmos_unit at 20 um does not. The back bias runs to 3.2 V because the
pairs of the current comparators hold their sources near 1.2 V with
their wells on VIN of up to 3.6 V.

5 Derivation
============

The script derives the sizes in the order below, and holds each step to
the rule given.

1. The pass array gets the fewest units, in rows of ten, that carry 10 mA
   at 1.6 V of source-gate voltage at the weakest sizing corner. This
   gives K = 90 main units and two sense units.
2. Each divider half gets the rhigh segments for 2 uA at tt, and at least
   400 um2 of body. This gives 34 segments of 9.05 kohm.
3. The master bias rppd gets the segments for 2.3 uA at tt, and the beta
   multiplier's rppd the segments at which a 1:4 pair of nmos_short fingers
   settles at 0.5 uA at tt.
4. The self-test path is sized as doc/self_test.rst, section 2, gives,
   before the tail, because its current counts in the Iq of every tail.
5. The fixed OTA tail is tried at four to one master fingers, the largest
   first. A tail is skipped when its predicted Iq passes 40 uA at a
   sizing corner. For each tail, the steps 6 to 9 run with Cc
   in the middle of its window, and the first tail whose least predicted
   margin over the sizing corners and the three loads reaches 55 degrees
   is kept. When none does, the tail with the greatest least margin is
   kept.
6. The input pair, the NMOS load with its sinks and the PMOS output mirror
   get the smallest area whose 3 sigma OTA offset at VOUT stays within
   8 mV at every corner and whose devices keep 0.1 V above Vdsat at
   ss_cold, ss_hot and ff_hot_low at 0.1 and 10 mA, with the copy
   included. The offset counts the pair and the relative current errors
   of the load, both sinks and the PMOS mirror, each with the kit's
   mismatch coefficients and its own area.
7. The cascode gets the fewest fingers, in pairs, that hold gm_ota at or
   below 0.3 times gm_cas at every corner at 0.1 mA and saturate at both
   loads. It is then widened to one to six times that count, to the width
   with the greatest least predicted margin, because the rule alone leaves
   the cascode pole low at the heavy loads.
8. Cff gets the MIM units for R1·Cff equal to R2·C_FB, where C_FB is the
   input device's gate and the wiring.
9. Cc is tried at every unit count in the 0.5 to 0.9 pF window, with one,
   two and three rppd segments of copy degeneration. Among the choices
   whose loop crosses unity once at every corner and load, the largest Cc
   whose least predicted margin lies within 3 degrees of the greatest is
   kept, because Cc's direct path answers a load step first.

The loop model is a small-signal network of every OTA, copy and replica
device at its hand operating point, with its gm, gds, gmb, cgg, cgd and
junction capacitances, the pass array with its junctions and gate-drain
capacitance, the self-test sense unit on the pass gate, the window
ladder at VOUT, the divider as two tees with the body capacitance of its
rhigh at their middles, Cff, Cc, the cascode gate filter and 30 pF. The
load is a current source, as in the benches, so it adds no conductance
at VOUT. The probe drives the divider's end and Cc's end of SENSE
together.

6 Devices
=========

Run S2 sized the devices below. The current is that of the whole bank at
tt and 0.1 mA, as the hand operating point gives it.

.. list-table::
   :header-rows: 1
   :widths: 24 18 10 10 10 12 16

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Id (uA)
     - Block
   * - pass
     - sg13_hv_pmos
     - 360
     - 0.45
     - 90
     - 103.6
     - pass array
   * - sense_test, sense_tail
     - sg13_hv_pmos
     - 4
     - 0.45
     - 1 each
     - 1.15, 1.20
     - pass array
   * - master
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 2.33
     - master bias
   * - follower
     - sg13_hv_nmos
     - 15
     - 0.5
     - 3
     - 3.29
     - master bias
   * - tail
     - sg13_hv_pmos
     - 10
     - 2
     - 2
     - 4.67
     - OTA
   * - copy_tail
     - sg13_hv_pmos
     - 20
     - 2
     - 4
     - 1.85
     - OTA
   * - pair_fb, pair_ref
     - sg13_hv_pmos
     - 40
     - 5
     - 8
     - 3.65 each
     - OTA
   * - load_fb
     - sg13_hv_nmos
     - 8
     - 10
     - 4
     - 3.26
     - OTA
   * - sink_fb, sink_ref
     - sg13_hv_nmos
     - 16, 8
     - 10
     - 8, 4
     - 6.51, 3.25
     - OTA
   * - cascode, cascode_ref
     - sg13_hv_nmos
     - 120
     - 0.5
     - 24
     - 5.07, 5.17
     - OTA
   * - mirror_diode, mirror_out
     - sg13_hv_pmos
     - 15
     - 5
     - 3
     - 3.26 each
     - OTA
   * - replica_fixed
     - sg13_hv_pmos
     - 5
     - 5
     - 1
     - 0.86
     - replica
   * - copy_replica
     - sg13_hv_pmos
     - 10
     - 2
     - 2
     - 0.93
     - replica
   * - replica_cascode, replica_level
     - sg13_hv_nmos
     - 5
     - 0.5
     - 1
     - 2.29, 1.79
     - replica
   * - copy_diode, copy_sink
     - sg13_hv_nmos
     - 5
     - 2
     - 1
     - 1.20, 0.96
     - copy
   * - copy_mirror
     - sg13_hv_pmos
     - 10
     - 2
     - 2
     - 0.92
     - copy
   * - amp_tail
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.55
     - forcing amplifier
   * - amp_ref, amp_fb
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.38 each
     - forcing amplifier
   * - amp_load_ref, amp_load_out
     - sg13_hv_nmos
     - 2
     - 20
     - 1
     - 0.28 each
     - forcing amplifier
   * - multiplier_source, multiplier_diode_p
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.56, 0.55
     - beta multiplier
   * - multiplier_diode_n
     - sg13_hv_nmos
     - 5
     - 0.5
     - 1
     - 0.55
     - beta multiplier
   * - multiplier_wide
     - sg13_hv_nmos
     - 20
     - 0.5
     - 4
     - 0.72
     - beta multiplier
   * - startup_bleed
     - sg13_hv_pmos
     - 0.5
     - 200
     - 1
     - 0.23
     - start-up
   * - startup_sense, startup_switch
     - sg13_hv_nmos
     - 10, 5
     - 0.5
     - 2, 1
     - 0.23, 0
     - start-up
   * - sense_cascode
     - sg13_hv_pmos
     - 110
     - 0.5
     - 22
     - 1.15
     - self-test path

The other devices of the self-test path are listed in doc/self_test.rst,
section 2. The sense_test unit drains into the sense path, while the
sense_tail unit drains into the copy diode at about 1 V, which is why
their currents differ. The currents of the
follower, the cascodes and the replica pair are the sweep's values at the
hand operating point. They differ from the currents that feed them by the
tables' interpolation and by the drain voltages, which the hand model
does not close. The OTA currents at tt are listed below for the three
loads.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Load
     - Fixed tail (uA)
     - Copy (uA)
     - Each branch (uA)
   * - 0.1 mA
     - 4.67
     - 1.85
     - 3.26
   * - 1 mA
     - 4.67
     - 9.42
     - 7.05
   * - 10 mA
     - 4.67
     - 39.49
     - 22.08

The passives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Element
     - Units
     - Value at tt
   * - Divider R1 and R2, rhigh 1.6/10 um
     - 34 segments each
     - 307.6 kohm each half
   * - Bias chain, rppd 0.5/20 um
     - 25 segments
     - 257.4 kohm, 2.33 uA
   * - Multiplier resistor, rppd 0.5/20 um
     - 12 segments
     - 123.6 kohm
   * - Copy degeneration, rppd 0.5/20 um
     - 2 segments
     - 20.6 kohm
   * - Cff, cap_cmim 6/6 um
     - 11 units
     - 0.605 pF
   * - Cc, cap_cmim 6/6 um
     - 13 units
     - 0.714 pF
   * - Cascode gate filter, cap_cmim 6/6 um
     - 10 units
     - 0.550 pF
   * - Bias filter at the follower gate, cap_cmim 6/6 um
     - 2 units
     - 0.110 pF

The follower now stands on VREF itself. Its six level segments of the
earlier schematic set the cascode gate, which the replica does now.

7 Predicted figures
===================

7.1 Quiescent current and offset
--------------------------------

Run S2 predicted the figures below at 0.1 mA. Iq is the whole
regulator's, and the self-test column is its share of it. The offsets
are 3 sigma at VOUT, the systematic offset is signed, and the VOUT
column adds them as section 5.2 of makhv architecture does.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 12 14 20

   * - Corner
     - Iq (uA)
     - Self-test (uA)
     - OTA (mV)
     - Divider (mV)
     - Systematic (mV)
     - VOUT (mV)
   * - tt
     - 31.10
     - 7.98
     - 7.82
     - 5.46
     - -0.11
     - 9.65
   * - ss_cold
     - 27.51
     - 6.98
     - 7.99
     - 5.46
     - -0.16
     - 9.84
   * - ss_hot
     - 28.79
     - 7.39
     - 7.65
     - 5.46
     - -0.03
     - 9.43
   * - ff_hot
     - 35.84
     - 9.42
     - 7.48
     - 5.46
     - -0.03
     - 9.29
   * - ff_hot_low
     - 35.40
     - 9.41
     - 7.26
     - 5.46
     - -0.07
     - 9.15

The OTA offset at ss_cold sits on the 8 mV budget, which is what stopped
the bank search at eight pair fingers.

7.2 Loop
--------

Run S2 predicted the margins below on the probe that cuts the divider
and Cc paths. Every loop crosses unity once.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 0.1 mA (deg)
     - 1 mA (deg)
     - 10 mA (deg)
     - gm_ota/gm_cas
     - Pole/inner
   * - tt
     - 54.5
     - 52.5
     - 57.9
     - 0.195
     - 4.01, 2.01, 2.01
   * - ss_cold
     - 50.4
     - 55.2
     - 56.2
     - 0.247
     - 2.77, 2.09, 1.80
   * - ss_hot
     - 51.0
     - 49.9
     - 54.9
     - 0.237
     - 2.74, 1.68, 1.69
   * - ff_hot
     - 54.3
     - 56.1
     - 60.2
     - 0.197
     - 4.78, 2.58, 2.35
   * - ff_hot_low
     - 54.9
     - 56.7
     - 60.7
     - 0.196
     - 4.83, 2.65, 2.37

The gm ratio is the one at 0.1 mA. Pole/inner is the cascode pole
gm_cas/Cc over the crossover of the inner Cc loop alone, at 0.1, 1 and
10 mA. It reaches the factor of 3 of section 4.4 only at 0.1 mA, and the
report says so. The least predicted margin, 49.9 degrees at ss_hot and
1 mA, misses the 55 degrees of the target, so the tail search kept two
fingers, the largest within the Iq budget. Three fingers with the sizes
of run S2 would pass the 40 uA budget by 0.98 uA at ff_hot.

7.3 Saturation
--------------

Run S2 found every OTA, copy, replica, bias and sense path device at
least 0.1 V above Vdsat at ss_cold, ss_hot and ff_hot_low, at 0.1 and at
10 mA. The table below gives the devices with the least margin over
those six points.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - Least (V)
     - Where
   * - sense_amp_sink
     - 0.120
     - ss_cold, 10 mA
   * - cascode
     - 0.262
     - ss_hot, 10 mA
   * - sink_fb, sink_ref
     - 0.265
     - ff_hot_low, 10 mA
   * - mirror_out
     - 0.270
     - ff_hot_low, 0.1 mA
   * - pair_fb
     - 0.284
     - ff_hot_low, 10 mA
   * - amp_fb
     - 0.307
     - ss_hot
   * - sense_cascode
     - 0.358
     - ss_hot, 10 mA

The sense amplifier's output sink is the closest, because the cascode
gate it holds falls as the sense current grows. The cascode search of
doc/self_test.rst, section 2, holds it above 0.1 V up to 12 mA. The
comparators and the flag logic switch between states and are not held
to the margin.

The start-up devices are switches and are not held to the margin. The
pass array is left out too, because it is no OTA or bias device.

8 Figures on the schematic
==========================

Run D2 is `signoff run signoff/ldo.toml` at commit dfc573e, on the
schematic of run S2 with the 1 Tohm node shunt of bench/defaults.spice.
It simulated the dc and loop benches
on build/sizing/ldo.spice at all ten corners of the specification and
with 30 mismatch samples at the corners of the _mc rows. Its figures
are listed below. Every binding row that these benches serve is met on
the schematic, and the rows stay in signoff/pending because the block
has no layout.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Row
     - Limit
     - Run D2
   * - vout
     - 1.176 to 1.224 V at 0.1 and 10 mA
     - 1.1968 to 1.2001 V
   * - iq
     - at most 50 uA at 0.1 mA
     - 27.44 to 35.80 uA, highest at ff_hot
   * - vout_mc
     - 1.176 to 1.224 V at 3 sigma
     - 1.1887 to 1.2085 V
   * - iq_mc
     - at most 50 uA at 3 sigma
     - 37.24 uA at ff_hot
   * - pm
     - at least 45 deg at 0.1, 1 and 10 mA
     - 49.1 deg at ff_slowpassives and 0.1 mA, and at most 66.0 deg
   * - pm_mc
     - at least 45 deg at 3 sigma
     - 49.7 deg at ff_hot and 0.1 mA
   * - load_regulation, stretch
     - at most 0.5 mV/mA
     - 0.138 to 0.310 mV/mA
   * - line_regulation, stretch
     - at most 2 mV/V
     - 0.182 to 0.568 mV/V

Run D2 took 24 min 19 s on two cores. Without the node shunt, the same
run at commit 565c738 found no operating point in four of the 180 dc
runs and one of the 270 loop runs, all mismatch samples at 10 mA, in
which ngspice's gmin and source stepping and its transient fallback
failed in turn. The strings of rhigh segments, the divider's 68 and the
window ladder's 80, were where the solver reported a singular matrix.

The dc bench runs the regulation rows, which name no load, at 10 mA
through bench/defaults.spice. signoff writes a row's own load after that
file, so the rows that name a load keep it. The margins at every corner
and load are in doc/loop.rst.

9 Stops and tests
=================

The script stops with a message, and writes no schematic, when the
predicted Iq passes 40 uA at a sizing corner, when a predicted trip
point with its 3 sigma spread leaves the test points of its row at a
sizing corner, when an OTA, copy, replica, bias or sense path device
has less than 0.1 V above Vdsat at
ss_cold, ss_hot or ff_hot_low at 0.1 or 10 mA, when no fixed tail sizes
its banks, when no matched banks of up to twelve pair fingers meet the
offset budget and saturate, when no cascode of up to 40 fingers meets
the gm rule, when no copy degeneration keeps the copy saturated, when no
sense resistor of up to eight segments has its taps in order and a
cascode that saturates, and when an input, a sweep table or a kit
mismatch file cannot be read.
tests/sizing.test runs a case just past each stop. It also holds the
predictions against simulations of the written schematic. Iq at tt and
0.1 mA must lie within 20 % of the prediction, the spread of VOUT over 30
mismatch samples within 0.6 to 1.5 times the predicted one sigma, and the
margin on the loop bench at tt, ss_cold and ff_hot, at 0.1 and 10 mA,
within 10 degrees of the prediction, with its crossing within 1.4 times
the predicted one. The trip points at tt must lie within 5 % or 2 mV of
the flag bench (doc/self_test.rst, section 6). Run T2 is tests/sizing.test
on the schematic of run S2, and the table below gives the figures that it
printed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Predicted
     - Simulated
   * - Iq at tt and 0.1 mA
     - 31.10 uA
     - 31.03 uA
   * - One sigma of VOUT from mismatch at tt and 0.1 mA
     - 3.18 mV
     - 2.63 mV
   * - Margin at tt, 0.1 and 10 mA
     - 54.5, 57.9 deg
     - 51.0, 61.6 deg
   * - Margin at ss_cold, 0.1 and 10 mA
     - 50.4, 56.2 deg
     - 52.1, 58.3 deg
   * - Margin at ff_hot, 0.1 and 10 mA
     - 54.3, 60.2 deg
     - 50.4, 65.2 deg
   * - Crossing at tt, 0.1 and 10 mA
     - 9.26, 86.8 MHz
     - 8.49, 81.2 MHz

The model reads the light load 2 to 4 degrees high and the heavy load 2
to 5 degrees low. The 30 samples draw from more devices than they did
before the self-test path, so they differ from those of run T and give
2.63 mV where run T gave 3.03 mV. tests/network.test holds the loop model against hand
calculations of one and two poles and of crossings in both orders, and
tests/dc_bench.test holds the dc bench's arithmetic against a stand-in of
known figures.

10 Known limits
===============

The iq row does not catch the planted fault tail_doubled, and it
catches the fault that doubles the whole tail at one corner by a few
nanoamperes. Section 11 gives both.

The light-load predictions of the loop model read 2 to 4 degrees above
the bench, and its figures for a probe that leaves Cc on VOUT read 10 to
40 degrees high near 10 MHz, where the devices of the OTA's slow path
work close to their transit frequency and the model's reciprocal
capacitances no longer hold. The sizing therefore does not use that
probe, and doc/loop.rst gives its figures from simulation.

The bleed device of the start-up draws 0.14 to 0.25 uA while the core
runs, and the Iq figures count it. The switch that starts the core then
carries no current.

K is 90 here, where the pass-array test instance of the tiled cells holds
100 units.

11 Planted tail faults
======================

11.1 Faults
-----------

Two planted faults double the tail of the error amplifier in a copy of
the sizing script, after the predictions are made and the mirror
currents derived. Neither re-derives the mirrors that the tail feeds, so
the NMOS load, both sinks, both cascodes and the PMOS output mirror keep
their sizes. Both are aimed at the iq row, at most 50 uA at 0.1 mA at
every corner. The banks that each patch changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Fault
     - Banks doubled in width and fingers
     - Banks kept as sized
   * - tail_doubled
     - tail, from 2 to 4 fingers
     - copy_tail, the copy mirror, the replica and every OTA mirror
   * - tail_whole_doubled
     - tail, from 2 to 4 fingers, and copy_tail, from 4 to 8 fingers
     - copy_diode, copy_sink, copy_mirror, copy_replica and every OTA
       mirror

tests/tail_doubled.test applies each patch to a copy of the project and
holds the written schematic against the built one. They must differ in
the banks above alone, each at twice its width and fingers. The test
then runs the operating point at 0.1 mA at the ten corners of the
specification on each faulty schematic and on the healthy one. It
refuses an operating point that ngspice found only through its transient
fallback, for the reason given in section 11.4.

11.2 Why the doubled fixed tail is not caught
---------------------------------------------

The OTA draws (1 + B) times its tail current, with B = 1 (section 2).
Its supply current is twice the sum of the fixed tail and the copy, so a
fault that doubles part of the tail adds that part twice to Iq. The
sizing report of run S2 gives a fixed tail of 4.67 uA, a copy of 1.85 uA
and 3.26 uA in each branch at tt and 0.1 mA, and predicts 35.84 uA of Iq
at ff_hot.

Run F measured the Iq below. Each rise is the fault's Iq less the
healthy Iq at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 12 18 12

   * - Corner
     - Healthy (uA)
     - Fixed tail doubled (uA)
     - Rise (uA)
     - Whole tail doubled (uA)
     - Rise (uA)
   * - tt
     - 31.03
     - 40.34
     - 9.31
     - 44.01
     - 12.98
   * - ss_cold
     - 27.44
     - 35.98
     - 8.54
     - 39.38
     - 11.94
   * - ss_hot
     - 28.71
     - 37.08
     - 8.38
     - 40.67
     - 11.96
   * - ff_hot_low
     - 35.29
     - 45.51
     - 10.21
     - 49.38
     - 14.09
   * - ff_hot
     - 35.80
     - 46.04
     - 10.24
     - 50.011
     - 14.21
   * - ff_cold
     - 34.01
     - 44.44
     - 10.43
     - 48.26
     - 14.25
   * - ss_fastpassives
     - 33.30
     - 43.70
     - 10.40
     - 47.34
     - 14.05
   * - ff_slowpassives
     - 29.27
     - 37.67
     - 8.40
     - 41.38
     - 12.11
   * - sf_cold
     - 30.01
     - 39.40
     - 9.39
     - 42.93
     - 12.92
   * - fs_hot
     - 31.97
     - 41.20
     - 9.23
     - 45.00
     - 13.03

Each rise is twice the current that the patch doubles. At tt the rise of
the fixed tail gives 4.66 uA of fixed tail, and the further rise of the
whole tail gives 1.84 uA of copy, both within 0.01 uA of the sizing
report. The fixed tail follows the master bias, VREF across rppd, so it
carries 5.1 to 5.2 uA at the corners with fast passives and 4.2 to 4.3
uA at those with slow passives.

ff_hot is the corner nearest the row. The healthy schematic draws 35.80
uA there and leaves 14.20 uA of room. The doubled fixed tail adds twice
its 5.12 uA, so Iq reaches 46.04 uA and stays 3.96 uA short. With the
rest of Iq as it is, the fixed tail would need more than 7.10 uA at
ff_hot for the fault to be caught. The other nine corners stay 4.49 to
14.02 uA short.

A doubling fails the iq row only when the share that it doubles exceeds
the room between the healthy Iq and 50 uA. makhv architecture, section
5.1, budgets a fixed tail of 10 uA, so that a doubled tail adds 20 uA
at typical. The fixed tail was then cut to 4.7 uA for the margin at 0.1
mA (makhv design review table, findings 24 to 26), which halved the OTA's
share, while the copy and the self-test path raised the rest of Iq. The
OTA now draws 10.24 of the 35.80 uA at ff_hot, less than the room.

11.3 Runs of the fixed-tail fault so far
----------------------------------------

The patch tail_doubled has been run on three schematics since commit
ce6e78c planted it, and its test has been a listed miss on each. The
patch has changed only in its line numbers and context since. The table
below gives the greatest Iq that it reached, as the commit messages, the
listed misses, the pending rows and this datasheet recorded it at each
commit.

.. list-table::
   :header-rows: 1
   :widths: 14 46 14 26

   * - Commit
     - Schematic
     - Fixed tail at tt
     - Greatest Iq with the fault
   * - a669f56
     - Fixed tail alone, no copy and no self-test path, with 11.1 uA of
       the Iq budget reserved for the blocks not built
     - 9.35 uA
     - 48.8 uA at ff_cold
   * - c2a936d
     - Adaptive copy in the tail, no self-test path
     - 4.7 uA
     - 36.4 uA at ff_hot
   * - 44d98d6
     - Self-test path in the schematic, run S2
     - 4.7 uA
     - 46.0 uA at ff_hot
   * - 825d4a4
     - The schematic of run S2, run F
     - 4.67 uA
     - 46.04 uA at ff_hot

At commit a669f56 the blocks still to be built were expected to add
about 11 uA and carry the fault over the row. The adaptive tail of
commit c2a936d halved the fixed tail before they were built, and the
self-test path then raised the healthy and the faulty Iq alike.

11.4 Whole tail doubled
-----------------------

The patch tail_whole_doubled doubles the output device of the adaptive
copy together with the fixed tail. The copy diode, the copy gate and the
replica copy keep their fingers, so the replica, sized to carry the
adaptive current of one output branch, now carries half of it. In run F
the fault passes the row at ff_hot alone and stays 0.62 to 10.62 uA
under it at the other nine corners. Its case in tests/tail_doubled.test
passes.

Run W read 50.013 uA at ff_hot on the same schematic, and the iq row
was missed at that corner alone. The deck of run F at ff_hot, run by
hand with reltol at 1e-3, 1e-4 and 1e-5, printed 50.011 uA each time.

Run W agreed with run F within 0.003 uA at 29 of its 30 points at 0.1
mA. At ss_fastpassives on the whole-tail schematic, the first operating
point of the dc bench failed its gmin and source stepping and came from
ngspice's transient fallback, and the bench printed 43.56 uA where run F
printed 47.34 uA. The node voltages of the two solutions agree within 1
mV, so the 3.78 uA between them is no difference of operating point, and
this section does not use that figure. The first operating point of the
healthy schematic needed no fallback at any corner.

The fault is caught by 11 to 13 nA, 0.03 % of the row, at one corner.
The doubled whole tail adds 14.21 uA at ff_hot, 0.01 uA more than the
room found in section 11.2. Any change that lowers Iq at ff_hot by that
much loses the catch, so the iq row holds this fault only as long as the
design stays exactly as sized in run S2.

At 10 mA, run W read VOUT of 1.1559 V at ff_hot_low and 1.1635 V at
ss_hot on the patched schematic, below the 1.176 V of the vout row, and
1.1968 to 1.1984 V on the healthy one. The stretch rows read 4.40 mV/mA
of load regulation and 41.7 mV/V of line regulation at ff_hot_low. The
vout row therefore sees the whole-tail fault by 20.1 mV at ff_hot_low
and 12.5 mV at ss_hot, where the iq row sees it by 13 nA. The operating
points behind the drop of VOUT were not examined.

The dc bench now starts its first point from VOUT at 1.2 V and holds the
corner's supply in an independent source. Without the start, the first
point at sf_cold on the whole-tail schematic found no operating point
by any of ngspice's methods, and signoff counted both fault entries as
not caught. In the faults check of run C of doc/runtime.rst both
entries were caught, with 50.013 uA at ff_hot and VOUT of 1.1559 V at
ff_hot_low and 10 mA, and every corner gave its figures. At sf_cold and
ss_fastpassives the 10 mA point of the walk came from the transient
fallback. At sf_cold the bench then read 35.76 uA at 0.1 mA, where the
operating point of run F read 42.93 uA, and at ss_fastpassives 47.35
against 47.34 uA. The difference at sf_cold was not examined. Neither
figure decides the catch, and the healthy schematic needed no fallback
in any dc run of run C.
