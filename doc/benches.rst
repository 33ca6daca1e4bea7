==============================================
makhv supply, transient, start-up and noise
==============================================

1 Benches
=========

Five benches measure the regulator beside the dc and loop benches. Each is
a plain ngspice deck that instantiates `ldo` with SENSE tied to VOUT, an
ideal 0.6 V source at VREF and the 30 pF of the specification at VOUT.
The table below gives the analysis, the load and the figures of each.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Analysis and load
     - Figures
   * - bench/psrr.sp
     - ac on VIN from 1 kHz to 10 MHz, 20 points a decade, at 10 mA
     - psrr_10k_db, psrr_1m_db
   * - bench/load_step.sp
     - 0.1 to 10 mA in 1 us at 1 us, back in 1 us at 6 us, 11 us at a
       fixed 5 ns step
     - undershoot_mv, overshoot_mv
   * - bench/line_step.sp
     - VIN 3.0 to 3.6 V in 1 us at 1 us, back in 1 us at 6 us, at 10 mA,
       11 us at a fixed 5 ns step
     - line_tran_mv
   * - bench/startup.sp
     - VIN from 0 V to the corner's supply in 1 us, 60 us with steps of
       at most 50 ns read on a 10 ns grid, then in 1 ms, 1.1 ms at a
       fixed 1 us step, at 0.1 mA
     - startup_us, startup_slow_us, startup_peak_ua, startup_branch_na,
       startup_slow_peak_ua, startup_slow_branch_na, startup_pass_us,
       startup_slow_pass_us
   * - bench/noise.sp
     - noise at VOUT from 10 Hz to 1 MHz, 20 points a decade, at 10 mA
     - vn_uvrms

Every load is the sink load_sink of bench/defaults.spice. It draws its
drive current to within 0.1 % wherever VOUT lies above 20 mV, less
towards ground, and nothing at or below ground. An ideal current sink could hold
an operating point with VOUT volts below ground and the pass device off,
drawing the load through the leakage of the pass device, and a bench
would read that state. The same sink loads the start-up bench, where VIN
starts at 0 V.

Every bench that reads a small-signal or a transient figure first checks
that the regulator regulates. The loop, psrr and noise benches read VOUT
at the operating point of their analysis, and the load-step and
line-step benches read it in the first row of the transient. A VOUT
outside 1.14 to 1.26 V stops the bench with a message that names the
load and says that the regulator does not regulate, and no figure is
printed. The band is wider than the vout row of 1.176 to 1.224 V, so
it refuses a regulator that has lost regulation and not one that only
misses its row.

The transients write their VOUT tables, and bench/step_response.tcl reads
the swings after each run. It takes the level of the operating point
before the first edge as the reference. It fails on a table that is
missing or garbled, on a drive that falls before it rises or never comes
back, on fewer than ten rows before the first edge, and on VOUT that
moves by more than 1 mV in those rows. Undershoot is the drop below that
level from the rising edge of the load to its falling edge, and
overshoot the rise above it from the falling edge to the end. The line
step reads the largest move either way from the rising edge on.

Before it prints any figure of a load or line step, the reader checks
that VOUT has settled at the end of each segment, the one after the
rising edge and the one after the falling edge. Over the last 1 us of
each segment VOUT must span no more than 1 mV peak to peak, and the
reader fails with the segment named otherwise. A segment whose last
microsecond starts before its edge has ended, or holds fewer than two
rows, cannot be judged and also fails. In the 80 load-step and
line-step runs of run G the spans lay below 4 uV.

The start-up time runs from the last row before VIN leaves 0 V to the
first row after which VOUT stays within 2 % of 1.20 V. A run that ends
outside that band fails, because the core has not started. The same
bench prints the current of the start-up switch of the beta multiplier,
its peak during the ramp and its value at the end of the run, and the
time PASS spends above half of VIN while VIN is at least 1 V, for
doc/self_test.rst, section 8.

signoff runs every bench at the ten corners, with 30 mismatch samples at
tt and ss_cold for the load step and at tt, ss_cold and ff_hot for the
psrr bench. The line step sets VIN itself and reads line_transient, and
its deck does not use the corner's supply.

2 Runs
======

Run G is the sign-off step of run D of doc/runtime.rst, .ci/run on a
clean clone of commit 9b95a75. Every figure of sections 3 to 5 comes
from its spec check on the schematic. The second figures of
section 6 come from run T, the unit step of run A of doc/runtime.rst.

3 Normal operation
==================

The binding rows undershoot and psrr are met on the schematic at every
corner, as the table below shows. The stretch rows psrr_1m, noise,
overshoot and line_transient are missed at some corners or at all of
them.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 14 14

   * - Corner
     - psrr 10 kHz (dB)
     - psrr 1 MHz (dB)
     - under-shoot (mV)
     - over-shoot (mV)
     - line step (mV)
     - noise (uVrms)
   * - tt
     - 46.9
     - 10.5
     - 96.8
     - 143.9
     - 44.7
     - 112.3
   * - ss_cold
     - 43.5
     - 9.9
     - 77.5
     - 127.0
     - 61.8
     - 101.2
   * - ss_hot
     - 45.8
     - 10.5
     - 107.8
     - 159.0
     - 48.4
     - 124.9
   * - ff_hot_low
     - 50.0
     - 11.9
     - 119.8
     - 156.4
     - 30.2
     - 115.4
   * - ff_hot
     - 50.7
     - 12.4
     - 118.3
     - 157.4
     - 30.2
     - 115.6
   * - ff_cold
     - 48.3
     - 10.8
     - 85.5
     - 126.9
     - 39.4
     - 95.8
   * - ss_fastpassives
     - 47.9
     - 10.4
     - 86.6
     - 124.4
     - 39.0
     - 96.3
   * - ff_slowpassives
     - 46.3
     - 10.9
     - 106.7
     - 161.2
     - 48.8
     - 123.8
   * - sf_cold
     - 45.3
     - 9.7
     - 81.6
     - 127.9
     - 51.5
     - 99.3
   * - fs_hot
     - 48.3
     - 11.3
     - 111.6
     - 159.5
     - 39.4
     - 122.4

The rows and their limits are summed up below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 36 26

   * - Row
     - Limit
     - Worst on the schematic
     - State
   * - undershoot
     - at most 150 mV
     - 119.8 mV at ff_hot_low
     - met on the schematic
   * - psrr
     - at least 40 dB
     - 43.5 dB at ss_cold
     - met on the schematic
   * - overshoot, stretch
     - at most 150 mV
     - 161.2 mV at ff_slowpassives
     - missed at 5 corners
   * - psrr_1m, stretch
     - at least 20 dB
     - 9.7 dB at sf_cold
     - missed at every corner
   * - line_transient, stretch
     - at most 50 mV
     - 61.8 mV at ss_cold
     - missed at ss_cold and sf_cold
   * - noise, stretch
     - at most 100 uVrms
     - 124.9 uVrms at ss_hot
     - missed at 7 corners
   * - startup, stretch
     - at most 50 us
     - 2.57 us at ss_cold
     - met

The lowest VOUT of the load step falls 40 to 50 ns into the rising edge.
The highest falls at the end of the falling edge, 7.0 us, where the load
reaches 0.1 mA. The overshoot is above 150 mV at all five corners at
85 C.

4 Mismatch
==========

The mismatch rows take the mean less or plus three sigma of 30 samples at
each corner that they name. Both are met on the schematic, as the table
below shows.

.. list-table::
   :header-rows: 1
   :widths: 22 22 28 28

   * - Row
     - Corner
     - Mean and sigma
     - 3 sigma figure
   * - undershoot_mc
     - tt
     - 97.0 mV, 0.99 mV
     - 99.9 mV
   * - undershoot_mc
     - ss_cold
     - 77.6 mV, 0.78 mV
     - 80.0 mV
   * - psrr_mc
     - tt
     - 46.8 dB, 0.02 dB
     - 46.7 dB
   * - psrr_mc
     - ss_cold
     - 43.3 dB, 0.02 dB
     - 43.3 dB
   * - psrr_mc
     - ff_hot
     - 50.6 dB, 0.03 dB
     - 50.5 dB

5 Start-up
==========

The core starts at both ramps at every corner. The table below gives the
time from the start of the ramp until VOUT stays within 2 % of 1.20 V,
to 10 ns at the fast ramp and to 1 us at the slow one, and the peak
current of the start-up switch during each ramp. At the end of every run
the switch carries less than 2e-17 A.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - 1 us ramp (us)
     - 1 ms ramp (us)
     - Peak at 1 us (uA)
     - Peak at 1 ms (uA)
   * - tt
     - 1.67
     - 380
     - 4e-8
     - 7e-4
   * - ss_cold
     - 2.57
     - 412
     - 0.16
     - 3e-4
   * - ss_hot
     - 1.86
     - 395
     - 6e-7
     - 6e-4
   * - ff_hot_low
     - 1.35
     - 394
     - 1e-5
     - 8e-6
   * - ff_hot
     - 1.26
     - 329
     - 1e-5
     - 8e-6
   * - ff_cold
     - 1.52
     - 349
     - 4e-10
     - 1e-3
   * - ss_fastpassives
     - 2.00
     - 407
     - 0.19
     - 3e-4
   * - ff_slowpassives
     - 1.70
     - 329
     - 1e-5
     - 8e-6
   * - sf_cold
     - 1.93
     - 419
     - 0.14
     - 2e-4
   * - fs_hot
     - 1.49
     - 329
     - 5e-6
     - 4e-6

In the 1 ms ramp VOUT enters its band while VIN passes 1.18 to 1.25 V
and stays there, so the time is that of the ramp and not of the core.
The switch carries at most 0.19 uA at any corner, so the core starts
mostly on its own currents as VIN rises. No run of the bench removes the
switch, and whether the core would start without it is not shown here.

The bench before this one loaded the core with a 12 kohm resistor and
ran the fast ramp for 80 us at a fixed 10 ns step and the slow ramp at
a fixed 200 ns step. The fast start-up times above lie from 0.14 us
below to 0.36 us above those of that bench, from the load and the step
together, and no run here separates the two.

6 Second figures
================

tests/second_figures.test runs the benches again at tt with the corner
runner and holds two of their figures against a second simulation and a
hand estimate. The results of run T are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Comparison
     - Bench
     - Second figure
     - Test
   * - Undershoot against the rising edge run alone
       (bench/study/step_edges.sp)
     - 96.9 mV
     - 97.1 mV
     - within 2 mV, passes
   * - Overshoot against the falling edge run alone
     - 144.2 mV
     - 144.9 mV
     - within 2 mV, passes
   * - Undershoot against S·τ²/C, τ = 1/(2π · 8.45 MHz)
     - 96.9 mV
     - 117.0 mV
     - within 1.5 times, passes
   * - 10 kHz rejection against a 10 mV ripple in a transient
       (bench/study/psrr_tran.sp)
     - 46.9 dB
     - 46.8 dB
     - within 1 dB, passes
   * - 10 kHz rejection against 1 + T with the gds of the pass device
     - 46.9 dB
     - 78.1 dB
     - within 3.5 dB, fails, listed miss second-2.2

A swapped edge would put the overshoot of 144 mV against the rising edge
alone, 47 mV off, so the first two lines catch it. In the estimate the
loop answers a load ramp of slope S = 9.9 mA/us after τ, trails it by
S·τ of current, and the 30 pF carries that current for another τ. The
crossover is that of the loop bench at 0.1 mA, where the edge starts.

The hand estimate of the rejection takes the supply path through the
output conductance of the pass device, 219 uS at tt and 10 mA, with the
gate referred to VIN, and divides it by 1 + T, 78.1 dB at 10 kHz. The
bench reads 31 dB less. The loop gain less the rejection is 20 dB at
100 Hz and 31 dB from 10 kHz up, so the supply reaches VOUT through a
further path of the gate drive that the estimate leaves out. The psrr
row is met with 3.5 dB to spare at ss_cold all the same, and the second
simulation agrees with the bench.

7 What is not run
=================

Every figure here is on the schematic. The load step on the extracted
netlist, which section 5.4 of makhv architecture allows about 10 s of
CPU, waits for the layout. In study S of doc/runtime.rst one load step
at tt took 3.8 s of CPU on the schematic and 13.4 s on the copy with
every bank split into its fingers. The noise is that of the regulator alone with an ideal VREF, and the
ripple and noise of the reference of the next release are not included.
No bench runs the line step, the start-up or the noise with mismatch.
The start-up bench reads the switch current by the device's schematic
name, which an extracted netlist does not keep, so that probe has to
change before the bench runs on the layout.
