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
     - ac on VIN from 1 kHz to 10 MHz, 20 points a decade, 10 mA current
       sink
     - psrr_10k_db, psrr_1m_db
   * - bench/load_step.sp
     - 0.1 to 10 mA in 1 us at 1 us, back in 1 us at 6 us, 11 us at a
       fixed 5 ns step
     - undershoot_mv, overshoot_mv
   * - bench/line_step.sp
     - VIN 3.0 to 3.6 V in 1 us at 1 us, back in 1 us at 6 us, 10 mA,
       11 us at a fixed 5 ns step
     - line_tran_mv
   * - bench/startup.sp
     - VIN from 0 V to the corner's supply in 1 us, 80 us at a fixed
       10 ns step, then in 1 ms, 1.1 ms at a fixed 200 ns step, 12 kohm
       load
     - startup_us, startup_slow_us, startup_peak_ua, startup_branch_na,
       startup_slow_peak_ua, startup_slow_branch_na
   * - bench/noise.sp
     - noise at VOUT from 10 Hz to 1 MHz, 20 points a decade, 10 mA
     - vn_uvrms

The transients write their VOUT tables, and bench/step_response.tcl reads
the swings after each run. It takes the level of the operating point
before the first edge as the reference. It fails on a table that is
missing or garbled, on a drive that falls before it rises or never comes
back, on fewer than ten rows before the first edge, and on VOUT that moves
by more than 1 mV in those rows. Undershoot is the drop below that level from the rising edge
of the load to its falling edge, and overshoot the rise above it from the
falling edge to the end. The line step reads the largest move either way
from the rising edge on. The start-up time runs from the last row before
VIN leaves 0 V to the first row after which VOUT stays within 2 % of
1.20 V. A run that ends outside that band fails, because the core has not
started.

The start-up load is a resistor that draws 0.1 mA at 1.20 V. A current
sink would pull VOUT tens of volts below ground while VIN is still 0 V.
The same bench prints the current of the start-up switch of the beta
multiplier, its peak during the ramp and its value at the end of the run.

signoff runs every bench but the line step at the ten corners, with 30
mismatch samples at tt and ss_cold for the load step and at tt, ss_cold
and ff_hot for the psrr bench. It stops with SIGNOFF ERROR on a deck that
never uses `{vdd}`, and the line step drives VIN from 3.0 to 3.6 V at
every corner whatever its supply. `make line-step` therefore runs that
deck at the ten corners with bench/corners.tcl, and signoff/pending keeps
the bench's row open with a reason that starts with 'tool:'.

2 Runs
======

Every figure below comes from run A of doc/runtime.rst, .ci/run on a
clean clone of commit f7a81d1. Its sign-off step ran the benches on the
schematic, and its line-step step ran `make line-step`. The second
figures of section 6 come from run T, the unit step of run A.

3 Normal operation
==================

The binding rows undershoot and psrr are met on the schematic at every
corner, as the table below shows. The stretch rows psrr_1m, noise and
overshoot are missed at some corners or at all of them.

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
     - 96.9
     - 144.2
     - 44.7
     - 112.4
   * - ss_cold
     - 43.5
     - 9.9
     - 77.4
     - 127.5
     - 61.8
     - 101.2
   * - ss_hot
     - 45.8
     - 10.5
     - 107.9
     - 160.5
     - 48.4
     - 125.0
   * - ff_hot_low
     - 50.0
     - 11.9
     - 120.3
     - 156.6
     - 30.2
     - 115.4
   * - ff_hot
     - 50.7
     - 12.4
     - 118.7
     - 157.5
     - 30.2
     - 115.7
   * - ff_cold
     - 48.3
     - 10.8
     - 85.6
     - 126.5
     - 39.4
     - 95.9
   * - ss_fastpassives
     - 47.9
     - 10.4
     - 86.7
     - 124.1
     - 39.0
     - 96.3
   * - ff_slowpassives
     - 46.3
     - 10.9
     - 106.8
     - 162.6
     - 48.8
     - 123.9
   * - sf_cold
     - 45.3
     - 9.8
     - 81.6
     - 127.9
     - 51.5
     - 99.3
   * - fs_hot
     - 48.3
     - 11.3
     - 111.8
     - 160.4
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
     - 120.3 mV at ff_hot_low
     - met on the schematic
   * - psrr
     - at least 40 dB
     - 43.5 dB at ss_cold
     - met on the schematic
   * - overshoot, stretch
     - at most 150 mV
     - 162.6 mV at ff_slowpassives
     - missed at 5 corners
   * - psrr_1m, stretch
     - at least 20 dB
     - 9.8 dB at sf_cold
     - missed at every corner
   * - line_transient, stretch
     - at most 50 mV
     - 61.8 mV at ss_cold
     - missed at ss_cold and sf_cold
   * - noise, stretch
     - at most 100 uVrms
     - 125.0 uVrms at ss_hot
     - missed at 7 corners
   * - startup, stretch
     - at most 50 us
     - 2.48 us at ss_cold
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
     - 97.0 mV, 1.0 mV
     - 100.0 mV
   * - undershoot_mc
     - ss_cold
     - 77.5 mV, 0.78 mV
     - 79.9 mV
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
and the peak current of the start-up switch during each ramp. At the end
of every run the switch carries less than 1e-16 A.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - 1 us ramp (us)
     - 1 ms ramp (us)
     - Peak at 1 us (uA)
     - Peak at 1 ms (uA)
   * - tt
     - 1.65
     - 379.8
     - 4e-8
     - 7e-4
   * - ss_cold
     - 2.48
     - 411.8
     - 0.15
     - 7e-4
   * - ss_hot
     - 1.67
     - 394.4
     - 6e-7
     - 6e-4
   * - ff_hot_low
     - 1.26
     - 393.8
     - 1e-5
     - 8e-6
   * - ff_hot
     - 1.26
     - 328.2
     - 1e-5
     - 7e-6
   * - ff_cold
     - 1.50
     - 348.0
     - 4e-10
     - 1e-3
   * - ss_fastpassives
     - 1.91
     - 407.4
     - 0.15
     - 8e-4
   * - ff_slowpassives
     - 1.72
     - 328.2
     - 1e-5
     - 7e-6
   * - sf_cold
     - 1.57
     - 417.8
     - 0.13
     - 2e-4
   * - fs_hot
     - 1.63
     - 328.6
     - 5e-6
     - 4e-6

In the 1 ms ramp VOUT enters its band while VIN passes 1.18 to 1.26 V
and stays there, so the time is that of the ramp and not of the core. The switch carries
at most 0.15 uA at any corner, so the core starts mostly on its own
currents as VIN rises. No run of the bench removes the switch, and
whether the core would start without it is not shown here.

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
CPU, waits for the layout. On the schematic one load step takes about
2 s. The noise is that of the regulator alone with an ideal VREF, and the
ripple and noise of the reference of the next release are not included.
No bench runs the line step, the start-up or the noise with mismatch.
The start-up bench reads the switch current by the device's schematic
name, which an extracted netlist does not keep, so that probe has to
change before the bench runs on the layout.
