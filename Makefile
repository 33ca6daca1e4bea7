# ----------------------------------------------------------------------
# Makefile  Build makhv from source and sign it off
# ----------------------------------------------------------------------

# The design is drawn for one kit only, whatever the shell sets
override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH     = tclsh
PYTHON   ?= python3
CONFIG    = signoff/ldo.toml

RING_CELLS     = pmos_unit_pass_ring pmos_unit_ring nmos_unit_ring
PASS_CELLS     = pass_k100
MIRROR_CELLS   = mirror_n1x1 mirror_n1x4 mirror_p1x1
PAIR_CELLS     = pair_p
TILED_CELLS    = cap_2p divider_rhigh ladder_rppd $(PASS_CELLS) $(MIRROR_CELLS) $(PAIR_CELLS)
CENTROID_CELLS = $(PASS_CELLS) $(MIRROR_CELLS) $(PAIR_CELLS)

.PHONY: all layout check-ring check-centroid unit signoff pending test sweeps netlist study-passives study-times plots crossings clean

# ----------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------

all: layout netlist signoff

# ----------------------------------------------------------------------
# Leaf rows, tiled cells, guard rings and GDS
# ----------------------------------------------------------------------

# Magic runs on every call, because a planted fault edits a tiler in a
# copy whose file times say nothing reliable.
layout:
	@test -f $(MAGICRC) || { echo "layout: no Magic startup file $(MAGICRC)"; exit 1; }
	@rm -rf build/mag build/gds build/schematic
	@mkdir -p build/mag build/gds build/schematic
	$(MAGIC) layout/build.tcl > build/layout.log 2>&1 || { tail -n 40 build/layout.log; exit 1; }
	$(PYTHON) layout/gds_layers.py --mag layout/leaf --mag build/mag build/gds/*.gds
	@for cell in $(RING_CELLS) $(TILED_CELLS:=_ring); do \
	  test -s build/gds/$$cell.gds || { echo "layout: build/gds/$$cell.gds was not written"; exit 1; }; \
	done

# ----------------------------------------------------------------------
# Project checks
# ----------------------------------------------------------------------

check-ring:
	@status=0; for cell in $(RING_CELLS) $(TILED_CELLS:=_ring); do \
	  $(TCLSH) layout/check/ring.tcl -path layout/leaf -path build/mag build/mag/$$cell.mag || status=1; \
	done; exit $$status

check-centroid:
	@status=0; for cell in $(CENTROID_CELLS); do \
	  $(TCLSH) layout/check/centroid.tcl -path layout/leaf -path build/mag build/mag/$$cell.mag || status=1; \
	done; exit $$status

unit:
	$(TCLSH) tests/all.tcl

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# ----------------------------------------------------------------------
# Kit sweeps for the sizing script
# ----------------------------------------------------------------------

# Device and passive tables of five corners under build/sizing/sweep.
# The stamp keeps a planted fault's rebuild from sweeping again.
SWEEP_STAMP = build/sizing/sweep/complete

sweeps: $(SWEEP_STAMP)

$(SWEEP_STAMP): sizing/sweep.tcl sizing/nmos.sp sizing/pmos.sp sizing/passives.sp signoff/ldo.limits.toml
	@rm -f $@
	$(TCLSH) sizing/sweep.tcl
	@touch $@

# ----------------------------------------------------------------------
# Sizing and the regulator schematic
# ----------------------------------------------------------------------

# The script runs on every call, for the same reason as Magic above.
netlist: $(SWEEP_STAMP)
	@mkdir -p build/sizing
	$(TCLSH) sizing/ldo.tcl > build/sizing/ldo.report 2>&1 || { cat build/sizing/ldo.report; exit 1; }
	@sed -n '/^Predicted figures/,/^Volts above/p' build/sizing/ldo.report

# ----------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------

# Values of the passive test instances from their extracted netlists,
# after a sign-off run. ngspice reads the kit's .spiceinit from the run
# folder, so a copy is made there.
study-passives:
	@test -d build/signoff/ldo/netlists || { echo "study-passives: run make signoff first"; exit 1; }
	@rm -rf build/study/passives && mkdir -p build/study/passives
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/study/passives/
	cd build/study/passives && ngspice -b ../../../bench/study/passives.sp > passives.log 2>&1 \
	  || { tail -n 20 passives.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' build/study/passives/passives.log

# CPU time of one run of every bench at tt on the schematic and on a
# copy with each MOS bank split into its fingers, after make netlist.
# Older sim folders are removed first, because the timer refuses a run
# that two of them hold.
TIME_BENCHES = dc loop psrr load_step line_step startup noise flag

study-times:
	@test -f build/sizing/ldo.spice || { echo "study-times: no build/sizing/ldo.spice, run make netlist first"; exit 1; }
	@rm -rf build/signoff/ldo.sim.*
	signoff sim $(CONFIG) $(TIME_BENCHES) --corner tt --samples 0 -j 2
	$(TCLSH) bench/study/bench_times.tcl -jobs 2

# Bode plots of the loop gain at three corners and three loads, after
# make netlist. The SVGs it writes to doc/loop are committed. Each
# signoff sim empties its run folder, so the tables of a corner are
# copied out before the next corner runs.
# A corner is name:supply:temperature, as in signoff/ldo.limits.toml
PLOT_CORNERS = tt:3.3:27 ss_cold:3.0:-40 ff_hot:3.6:85
PLOT_RUNS    = build/signoff/ldo.sim.loop/spec/loop

plots:
	@test -f build/sizing/ldo.spice || { echo "plots: run make netlist first"; exit 1; }
	@rm -rf build/plots
	@for corner in $(PLOT_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  signoff sim $(CONFIG) loop --corner $$1 --samples 0 || exit 1; \
	  mkdir -p build/plots/$$1; \
	  for load in 100u 1m 10m; do \
	    cp $(PLOT_RUNS)/$$1_iload_$$load/loop_gain.txt build/plots/$$1/$$load.txt || exit 1; \
	  done; \
	done
	@for corner in $(PLOT_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  $(TCLSH) doc/loop/bode.tcl -title "Loop gain at $$1, $$2 V, $$3 C" -out doc/loop/bode_$$1.svg \
	    "0.1 mA=build/plots/$$1/100u.txt" "1 mA=build/plots/$$1/1m.txt" "10 mA=build/plots/$$1/10m.txt" \
	    || exit 1; \
	  echo "plots: doc/loop/bode_$$1.svg"; \
	done

# dc and load-step benches at 135 crossings of MOS corner, passive
# corner, VIN and temperature, judged against their binding rows, after
# make netlist
crossings:
	@test -f build/sizing/ldo.spice || { echo "crossings: no build/sizing/ldo.spice, run make netlist first"; exit 1; }
	$(TCLSH) bench/corners.tcl crossings -jobs 4

# ----------------------------------------------------------------------
# Test job
# ----------------------------------------------------------------------

# Each step is timed here, so that the CI log gives the runtime table.
test:
	@for step in sweeps netlist unit layout check-ring check-centroid signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "time $$step: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
