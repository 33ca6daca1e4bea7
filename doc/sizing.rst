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
the schematic build/sizing/ldo.spice, a Tcl file of sizes and predictions
build/sizing/ldo_sizes.tcl, and a report that `make netlist` keeps in
build/sizing/ldo.report.

The schematic holds the pass array, the feedback divider with Cff, the
master bias, the forcing amplifier with its beta multiplier and start-up,
the current-mirror OTA with its cascoded NMOS and PMOS output mirrors, and
Cc from SENSE into the cascode source. Every device is a kit primitive of
the 3.3 V set, written as one kit device per bank with the kit's ng, and
every PMOS names its well net. Three blocks of makhv architecture are not
in it yet. Both sense units of the pass array drain into VOUT, the OTA
tail is fixed, and one NMOS holds PASS low.

Every figure below comes from two runs on this machine with the sizing
script, the sweeps and the dc bench of commit d023d00.

- Run S is `make netlist`, which sweeps the kit and runs the sizing script.
- Run D is `signoff run signoff/ldo.toml`, whose spec check simulates the
  dc bench on the schematic at every corner and with 30 mismatch samples.

2 Inputs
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
     - Read for the self-test path, not used yet
   * - iq_budget
     - 40 uA
     - The design's own budget of makhv architecture, section 5.1
   * - saturation_margin
     - 0.1 V
     - Least Vds above Vdsat of an OTA or bias device
   * - ota_offset_budget, divider_offset_budget
     - 8 mV, 7 mV
     - 3 sigma budgets at VOUT of section 5.2
   * - reserve_* (five lines)
     - 11.1 uA in all
     - Worst-corner currents of section 5.1 for the blocks not built yet
   * - pass_drive_max
     - 1.6 V
     - Source-gate voltage of the pass array at 10 mA, weakest corner
   * - divider_current, divider_area_min
     - 2 uA, 400 um2
     - Divider current at tt and body area of each half
   * - feedforward_ratio, fb_wiring_capacitance
     - 2, 20 fF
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

3 Kit sweeps
============

`make sweeps` runs sizing/sweep.tcl, which runs the decks sizing/nmos.sp,
sizing/pmos.sp and sizing/passives.sp at tt, ss_cold, ss_hot, ff_hot and
ff_hot_low, one folder and one ngspice thread per corner. Each transistor
table holds one finger over source-referred vgs, vds and back bias, with
its drain current, gm, gds, gmb, Vdsat, threshold, cgg and cgd. The units
swept are listed below.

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
     - Master, tail, input pair, forcing amplifier, multiplier
   * - pmos_mirror
     - sg13_hv_pmos
     - 5/5
     - PMOS output mirror of the OTA
   * - pmos_short
     - sg13_hv_pmos
     - 5/0.5
     - Sense cascode of the self-test path, not used yet
   * - bleed
     - sg13_hv_pmos
     - 0.5/200
     - Pull-up of the start-up branch
   * - nmos_unit
     - sg13_hv_nmos
     - 2/20
     - Loads, sinks and forcing amplifier loads
   * - nmos_short
     - sg13_hv_nmos
     - 5/0.5
     - Cascode, follower, multiplier, start-up switches

The passive table holds the sheet and end resistance of rhigh at 1.6 um
and of rppd at 0.5 and 2 um, the resistance of the rhigh and rppd
segments, and the area, edge and unit capacitance of cap_cmim. pmos_mirror,
pmos_short, bleed and nmos_short have no leaf cell yet. The kit states an
NMOS length range up to 10 um, so nmos_unit at 20 um lies outside it, as
makhv architecture chose it.

4 Derivation
============

The script derives the sizes in the order below, and holds each step to
the rule given.

1. The pass array gets the fewest units, in rows of ten, that carry 10 mA
   at 1.6 V of source-gate voltage at the weakest sizing corner. This
   gives K = 90 main units and two sense units.
2. Each divider half gets the rhigh segments for 2 uA at tt, and at least
   400 um2 of body. This gives 34 segments of 9.05 kohm.
3. The beta multiplier's rppd gets the segments at which a 1:4 pair of
   nmos_short fingers settles at 0.5 uA at tt.
4. The OTA tail is the largest multiple of 0.5 uA whose predicted Iq,
   with the 11.1 uA reserve, stays within 40 uA at every sizing corner.
   The master bias is a quarter of the tail, and its rppd carries VREF.
5. The input pair, the NMOS loads and sinks and the PMOS output mirror
   get the smallest area whose 3 sigma OTA offset at VOUT stays within
   8 mV at every corner and whose devices keep 0.1 V above Vdsat at
   ss_cold, ss_hot and ff_hot_low at 0.1 and 10 mA. The offset counts the
   pair and the three mirror ratios that set the output current (section
   5.2), with the kit's mismatch coefficients.
6. The follower of the master bias stands on a tap of the bias chain above
   VREF, so that the cascode source sits at the sink's Vdsat plus the
   margin at its worst corner, and one segment more. The follower and the
   cascode share the current density and the back bias, so the cascode
   source follows the tap over the corners.
7. The cascode gets the fewest fingers that hold gm_ota at or below 0.3
   times gm_cas at every corner.
8. Cff gets the MIM units for R1·Cff of twice R2·C_FB, where C_FB is the
   input device's gate and the wiring.
9. Cc is tried at every unit count in the 0.5 to 0.9 pF window. The count
   that meets the cascode pole rule everywhere is kept, and among those,
   or among all when none meets it, the one with the greatest least
   predicted margin.
10. The whole derivation runs for B = 1 and B = 2, and the ratio with the
    greater least predicted margin is kept.

5 Devices
=========

Run S sized the devices below. The current is that of the whole bank at
tt and 0.1 mA.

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
     - 99.7
     - pass array
   * - sense_test, sense_tail
     - sg13_hv_pmos
     - 4
     - 0.45
     - 1 each
     - 1.1 each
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
     - 2.93
     - master bias
   * - tail
     - sg13_hv_pmos
     - 20
     - 2
     - 4
     - 9.35
     - OTA
   * - pair_fb, pair_ref
     - sg13_hv_pmos
     - 20
     - 2
     - 4
     - 5.19
     - OTA
   * - load_fb, load_ref
     - sg13_hv_nmos
     - 4
     - 20
     - 2
     - 4.67
     - OTA
   * - sink_fb, sink_ref
     - sg13_hv_nmos
     - 4
     - 20
     - 2
     - 4.66, 4.68
     - OTA
   * - cascode
     - sg13_hv_nmos
     - 30
     - 0.5
     - 6
     - 5.79
     - OTA
   * - mirror_diode, mirror_out
     - sg13_hv_pmos
     - 10
     - 5
     - 2
     - 4.67, 4.66
     - OTA
   * - amp_tail
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.553
     - forcing amplifier
   * - amp_ref, amp_fb
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.38
     - forcing amplifier
   * - amp_load_ref, amp_load_out
     - sg13_hv_nmos
     - 2
     - 20
     - 1
     - 0.28
     - forcing amplifier
   * - multiplier_source, multiplier_diode_p
     - sg13_hv_pmos
     - 5
     - 2
     - 1
     - 0.55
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
   * - flag_low
     - sg13_hv_nmos
     - 2
     - 20
     - 1
     - 0
     - PASS held low

The currents of the follower, the cascode and multiplier_wide are the
sweep's values at the hand operating point. They differ from the
currents that feed them by the tables' interpolation and by the drain
voltages, which the hand model does not close. The passives are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Element
     - Units
     - Value at tt
   * - Divider R1 and R2, rhigh 1.6/10 um
     - 34 segments each
     - 307.6 kohm each
   * - Bias chain, rppd 0.5/20 um
     - 25 segments below the tap
     - 257.4 kohm, 2.33 uA
   * - Bias level, rppd 0.5/20 um
     - 6 segments above the tap
     - Tap to follower source, 0.144 V
   * - Multiplier resistor, rppd 0.5/20 um
     - 12 segments
     - 123.6 kohm
   * - Cff, cap_cmim 6/6 um
     - 6 units
     - 0.330 pF
   * - Cc, cap_cmim 6/6 um
     - 14 units
     - 0.769 pF
   * - Bias filter at the cascode gate, cap_cmim 6/6 um
     - 2 units
     - 0.110 pF

6 Predicted figures
===================

6.1 Quiescent current and offset
--------------------------------

Run S predicted the figures below at 0.1 mA. Iq counts the 11.1 uA
reserved for later blocks, and the built column leaves it out. The
offsets are 3 sigma at VOUT, the systematic offset is signed, and the
VOUT column adds them as section 5.2 of makhv architecture does.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 12 14 20

   * - Corner
     - Iq (uA)
     - Built (uA)
     - OTA (mV)
     - Divider (mV)
     - Systematic (mV)
     - VOUT (mV)
   * - tt
     - 35.95
     - 24.85
     - 7.52
     - 5.46
     - -0.65
     - 9.94
   * - ss_cold
     - 33.09
     - 21.99
     - 7.64
     - 5.46
     - -0.45
     - 9.84
   * - ss_hot
     - 33.51
     - 22.41
     - 7.45
     - 5.46
     - -0.96
     - 10.19
   * - ff_hot
     - 39.65
     - 28.55
     - 7.37
     - 5.46
     - -1.14
     - 10.31
   * - ff_hot_low
     - 39.31
     - 28.21
     - 7.29
     - 5.46
     - -0.92
     - 10.03

6.2 Loop
--------

The script models the loop as a small-signal network of the OTA, the pass
array, the divider with Cff, Cc and the load, on a probe that drives the
divider's end and Cc's end of SENSE together. The bias lines count as ac
ground, and junction capacitances are left out. Run S predicted the
figures below. T10k is the loop gain at 10 kHz, and pole/inner is the
cascode pole gm_cas/Cc over the crossover of the inner Cc loop alone.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 12 14 20

   * - Corner
     - Load (mA)
     - PM (deg)
     - UGF (MHz)
     - T10k (dB)
     - gm_ota/gm_cas
     - Pole/inner
   * - tt
     - 0.1, 1, 10
     - 70.6, 62.7, 82.3
     - 7.1, 30.3, 50.0
     - 71.2, 67.6, 60.7
     - 0.277
     - 3.03, 1.09, 0.68
   * - ss_cold
     - 0.1, 1, 10
     - 77.0, 58.6, 75.2
     - 10.5, 35.3, 58.6
     - 72.6, 69.0, 61.9
     - 0.257
     - 2.65, 1.00, 0.61
   * - ss_hot
     - 0.1, 1, 10
     - 74.6, 56.8, 86.1
     - 8.8, 27.3, 39.1
     - 69.3, 65.5, 57.9
     - 0.293
     - 2.23, 0.86, 0.61
   * - ff_hot
     - 0.1, 1, 10
     - 58.4, 68.7, 90.9
     - 5.6, 26.4, 42.6
     - 68.6, 66.0, 59.5
     - 0.286
     - 3.74, 1.27, 0.81
   * - ff_hot_low
     - 0.1, 1, 10
     - 58.3, 68.8, 92.8
     - 5.5, 26.3, 41.5
     - 68.6, 66.0, 59.2
     - 0.288
     - 3.73, 1.28, 0.83

The gm ratio in the table is the one at 0.1 mA. No Cc in the window meets
the cascode pole rule at 1 and 10 mA with a fixed tail, which is the case
for the adaptive tail of section 4.4. The margin prediction is not yet held
against a loop bench, and signoff/pending keeps it open.

6.3 Saturation
--------------

Run S found every OTA and bias device at least 0.1 V above Vdsat at
ss_cold, ss_hot and ff_hot_low, at 0.1 and at 10 mA. The table below gives
the least margin of each device over those six points.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Device
     - Least (V)
     - Device
     - Least (V)
   * - master
     - 0.579
     - amp_tail
     - 1.032
   * - follower
     - 1.182
     - amp_ref
     - 0.780
   * - tail
     - 0.887
     - amp_fb
     - 0.131
   * - pair_fb, pair_ref
     - 0.298
     - amp_load_ref
     - 0.495
   * - load_fb, load_ref
     - 0.698
     - amp_load_out
     - 1.115
   * - sink_fb
     - 0.137
     - multiplier_source
     - 2.205
   * - cascode
     - 0.564
     - multiplier_diode_p
     - 0.482
   * - sink_ref
     - 1.352
     - multiplier_diode_n
     - 0.352
   * - mirror_diode
     - 0.677
     - multiplier_wide
     - 2.024
   * - mirror_out
     - 0.184
     -
     -

The start-up devices are switches and are not held to the margin. The
pass array is left out too, because it is no OTA or bias device.

7 Figures on the schematic
==========================

Run D simulated the dc bench, bench/dc.sp, on build/sizing/ldo.spice at
all ten corners of the specification and with 30 mismatch samples at the
corners of the _mc rows. Its figures are listed below. Every binding row
is met on the schematic, and the rows stay in signoff/pending because the
block has no layout.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Row
     - Limit
     - Run D
   * - vout
     - 1.176 to 1.224 V at 0.1 and 10 mA
     - 1.1982 to 1.1997 V
   * - iq
     - at most 50 uA at 0.1 mA
     - 21.95 to 28.50 uA, highest at ff_hot
   * - vout_mc
     - 1.176 to 1.224 V at 3 sigma
     - 1.1870 to 1.2115 V
   * - iq_mc
     - at most 50 uA at 3 sigma
     - 29.35 uA at ff_hot
   * - load_regulation, stretch
     - at most 0.5 mV/mA
     - 0.044 to 0.128 mV/mA
   * - line_regulation, stretch
     - at most 2 mV/V
     - 0.354 to 0.394 mV/V

The dc bench runs the regulation rows, which name no load, at 10 mA
through bench/defaults.spice. signoff writes a row's own load after that
file, so the rows that name a load keep it.

8 Stops and tests
=================

The script stops with a message, and writes no schematic, when the
predicted Iq with the reserve passes 40 uA at a sizing corner, when an
OTA or bias device has less than 0.1 V above Vdsat at ss_cold, ss_hot or
ff_hot_low at 0.1 or 10 mA, when no matched banks of up to six pair
fingers meet the offset budget, and when an input, a sweep table or a kit
mismatch file cannot be read. tests/sizing.test runs a case just past
each stop. It also holds the predicted Iq and offset at tt against one
simulation of the written schematic. Iq must lie within 20 % of the
prediction, and the spread of VOUT over 30 mismatch samples within 0.6 to
1.5 times the predicted one sigma. The table below gives the figures that
the test printed in the run of tests/all.tcl with the schematic of run S.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt and 0.1 mA
     - Predicted
     - Simulated
   * - Iq of the built schematic
     - 24.85 uA
     - 24.81 uA
   * - One sigma of VOUT from mismatch
     - 3.10 mV
     - 4.13 mV

tests/network.test holds the loop model against hand calculations of one
and two poles, and tests/dc_bench.test holds the dc bench's arithmetic
against a stand-in of known figures.

9 Known limits
==============

The planted fault tail_doubled doubles the tail after sizing. On this
schematic it raises Iq to 48.8 uA at ff_cold, under the 50 uA of the iq
row, so it is not caught yet. The later blocks add about 11 uA, after
which the same fault passes the row's limit. tests/tail_doubled.test
records the miss, and signoff/pending lists the fault.

The bleed device of the start-up draws 0.14 to 0.25 uA at the sizing
corners of run S while the core runs, and the Iq figures count it. The
switch that starts the core carries no current then.

K is 90 here, where the pass-array test instance of the tiled cells holds
100 units.
