# makhv

## 1 Design

makhv is a library of Magic layout primitives for the 3.3 V devices of IHP SG13G2, and a capacitor-less low-dropout regulator with a one-bit self-test flag built from them. One regulator sits beside each VCO of an RF shuttle. It turns a 3.0 to 3.6 V supply into 1.20 V for a sg13_lv VCO core that draws 0.1 to 10 mA, with 30 pF on die and no external capacitor. Its PASS pin, read by a DC probe at wafer sort, is high when the VCO core current and the output voltage both sit inside their windows.

Every leaf cell is drawn by hand in Magic's paint layers, and Tcl tilers run in Magic build the matched blocks from them. The limits are those of the specification table in `signoff/ldo.limits.toml`.

| Part | State in this release |
|---|---|
| Transistor leaves, end dummies, via stack, guard-ring pieces | drawn, signed off inside a guard ring |
| Guard-ring wrapper and ring check | written, with tests and a planted fault |
| Passive leaves mim_unit, rhigh_segment and rppd_segment, and the GDS step that adds their implant layers | drawn and written, signed off inside the tiled cells |
| Pass-array, cap-array, resistor-ladder, mirror and pair tilers | written, with tests, signed-off test instances and planted faults |
| Centroid check of matched cells | written, with tests and a planted fault, run on the pass array, the mirrors and the pair |
| Kit sweeps and the sizing script `sizing/ldo.tcl` | written, with tests |
| Regulator schematic `ldo`, written by the sizing script | error amplifier with its adaptive tail, compensation, bias, divider, pass array and the self-test path with its flag logic |
| dc bench `bench/dc.sp` | written, vout and iq met on the schematic at every corner |
| Loop bench `bench/loop.sp` and its margin reader | written, with tests, the pm row met on the schematic at every corner and load, and a planted fault |
| psrr, load-step, line-step, start-up and noise benches, with the step reader `bench/step_response.tcl` | written, with tests, the undershoot and psrr rows met on the schematic at every corner, the line_transient row measured on the line-step bench |
| Load sink with compliance and the regulation check of every small-signal and transient bench | written, with tests on stand-ins of a latched regulator |
| Corner runner `bench/corners.tcl` and the bench timer `bench/study/bench_times.tcl` | written, with tests, for the crossing study and the run-time study |
| Crossing study | run outside CI, no combination misses a row |
| Flag bench `bench/flag.sp` and its reader `bench/flag.tcl` | written, with tests and a planted fault, the flag rows met on the schematic at every corner and at 3 sigma |
| Campaign bench, the top layout and the views | not built, listed in `signoff/pending` |

The leaves are described in `doc/leaf_cells.rst`, the tilers, their test instances and the centroid check in `doc/tiled_cells.rst`, the sizing and the schematic in `doc/sizing.rst`, the self-test path and the flag bench in `doc/self_test.rst`, the loop gain and its Bode plots in `doc/loop.rst`, the supply, transient, start-up and noise benches in `doc/benches.rst`, the crossing study in `doc/crossings.rst`, the design review table in `doc/design_review.rst` and the measured run times in `doc/runtime.rst`.

## 2 Prerequisites

The build needs a Linux machine with the tools below on PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| Magic 8.3 | leaf cells, tilers, GDS |
| Netgen, KLayout, ngspice | called by `signoff` for LVS, DRC and extraction |
| `signoff` | the project's sign-off command |
| tclsh 8.6 with tcltest, GNU make, patch, rsync | tests and build |
| Python 3 with the klayout module | the GDS step of the build |

Set `PDK=ihp-sg13g2` (the machine default is another kit) and `PDK_ROOT` to the folder that holds the kit. `.ci/run` installs the Debian packages on a clean machine, installs the klayout module from PyPI where Python lacks it, and stops when one of the other tools is missing.

## 3 Commands

The project has two commands.

| Command | What it does |
|---|---|
| `make` | Builds every layout and the regulator schematic from source under `build/` and runs `signoff run signoff/ldo.toml` |
| `make test` | Sweeps the kit, sizes and writes the schematic, runs the unit tests, builds the layouts, runs the ring and centroid checks and the sign-off, then prints the pending list |

`make study-passives`, run after a sign-off, simulates the extracted passive test instances for the values in `doc/tiled_cells.rst`. It is a study and is not part of `make test`.

`make plots`, run after `make netlist`, simulates the loop bench at tt, ss_cold and ff_hot and redraws the Bode plots of `doc/loop.rst` from the tables. It is not part of `make test` either.

`make crossings`, run after `make netlist`, runs the dc and load-step benches at 135 combinations of MOS corner, passive corner, VIN and temperature for `doc/crossings.rst`. It is a study and is not part of `make test`.

`make study-times`, run after `make netlist`, times one run of every bench at tt on the schematic and on a copy with every MOS bank split into its fingers, for `doc/runtime.rst`. It is a study and is not part of `make test`.

`make sweeps` runs the kit sweeps that the sizing script reads, a table per device and the passive values for each of five corners under `build/sizing/sweep`. `make netlist` runs the sizing script, which writes `build/sizing/ldo.spice` and the flag bench's parameter file `build/sizing/ldo_bench.spice`, and prints its predicted figures. `make test` runs both first.

`signoff` is a tool that the project needs and does not contain. It judges DRC, LVS, extraction, the specification rows and the planted faults. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the regulator has no layout and its campaign bench is not built yet, and every row that waits for them stands in `signoff/pending`.

## 4 Specification

The specification table `signoff/ldo.limits.toml` is a copy of the locked file. Whenever the lock changes, the copy is renewed from the project's root by the command below, and `signoff lock` then compares the two.

```
rsync -rl --exclude pending ../shared/lock/ .
```
