# eddy-readout: sign-off of the column, one small target per step.
# `make help` lists the targets. Run folders live under runs/ (git-ignored),
# one per step; every step fails on a miss.

SHARED ?= ../shared
RUNS   ?= runs
TCLSH  := tclsh
# Monte Carlo samples per point of the mc corner set (CI: MC_N=40)
MC_N   ?= 500
# figures held against the table by `make check`: every plan of
# spec/spec.tcl in $(RUNS)/<plan>/figures.csv, or the files FIGURES names
FIGURES ?=
CHECK_IN = $(if $(FIGURES),$(FIGURES),-runs $(RUNS))

.PHONY: help kit cells refs devices hand sweep headroom mc layout drc lvs pex check signoff faults test unmet bench-speed clean

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## /  make \1\t/' | expand -t 22

kit: ## check the process kit, every tool and Tcl package the flow and tests use (nokit: <what> if missing)
	@$(TCLSH) tcl/kit.tcl

cells: ## the column's cells hold only kit devices and cells; every bench instantiates the column (tcl/cells.tcl)
	@$(TCLSH) tcl/cells.tcl

refs: ## copy ../shared/references (the references and their INDEX.md) into docs/references, unchanged
	@test -f $(SHARED)/references/INDEX.md || { echo "no $(SHARED)/references/INDEX.md"; exit 1; }
	@mkdir -p docs/references
	cp $(SHARED)/references/* docs/references/
	@for f in $(SHARED)/references/*; do cmp -s "$$f" "docs/references/$${f##*/}" || { echo "docs/references/$${f##*/} differs"; exit 1; }; done

devices: kit ## device table of the kit's devices at 5 corners x 3 temperatures -> hand/device_table.tcl (committed)
	$(TCLSH) hand/devices.tcl -out hand/device_table.tcl -run $(RUNS)/devices

hand: kit ## hand analysis (milestone 1): sizing, as-built and proposed column at 45 points, hand vs sweep per row; renders docs/design.md
	$(TCLSH) hand/hand.tcl -runs $(RUNS) -design docs/design.md

headroom: kit ## |VDS| - |VDSAT| of every OTA device at the 45 points, held amplify phase; fails under 50 mV -> runs/headroom/headroom.csv
	$(TCLSH) tcl/headroom.tcl -run $(RUNS)/headroom

sweep: kit cells ## every bench on the schematic at the 45 points (plans @sch) -> runs/<plan>/figures.csv
	$(TCLSH) tcl/bench.tcl -plans @sch -runs $(RUNS)

mc: kit ## Monte Carlo, MC_N fixed-seed samples (default 500) at the mc set (plans @mc) -> runs/mc_<bench>/
	$(TCLSH) tcl/bench.tcl -plans @mc -runs $(RUNS) -samples $(MC_N)

layout: kit ## draw the OTA (layout/ota.tcl) into runs/layout
	$(TCLSH) signoff/layout.tcl $(RUNS)/layout

drc: layout ## Magic drc(full) and KLayout sky130A_mr.drc (feol, beol): zero errors on both
	rm -rf $(RUNS)/drc && mkdir -p $(RUNS)/drc && cp $(RUNS)/layout/*.mag $(RUNS)/layout/ota.gds $(RUNS)/drc/
	$(TCLSH) signoff/drc.tcl $(RUNS)/drc

lvs: layout ## Magic extraction + netgen against cells/ota.spice: unique match, pins, properties
	rm -rf $(RUNS)/lvs && mkdir -p $(RUNS)/lvs && cp $(RUNS)/layout/*.mag $(RUNS)/lvs/
	$(TCLSH) signoff/lvs.tcl $(RUNS)/lvs cells/ota.spice

pex: layout ## flat RC extraction, then every bench on it at the quick set (plans @pex) -> runs/pex_<bench>/
	$(TCLSH) signoff/pex.tcl $(RUNS)/layout $(RUNS)/pex
	$(TCLSH) tcl/bench.tcl -plans @pex -runs $(RUNS)

check: ## hold every plan's figures (or FIGURES=...) against spec/spec.tcl; fails on a miss not listed
	$(TCLSH) tcl/check.tcl $(CHECK_IN)

signoff: ## the main job: sweep, drc, lvs, pex, mc, then the report; pass only when nothing stands in the way of the release
	rm -f $(RUNS)/signoff.txt
	$(MAKE) --no-print-directory sweep drc lvs pex mc
	$(TCLSH) tcl/report.tcl $(RUNS)

faults: kit ## plant the faults in scratch copies; fails unless every check catches its fault
	$(TCLSH) tcl/faults.tcl $(RUNS)/faults

test: ## the tcltest suite; ends with "N passed, N failed"
	$(TCLSH) tests/all.tcl

unmet: ## print the unmet list: binding rows that miss, deliverables not built; fails when the map disagrees with the specification
	@$(TCLSH) tcl/check.tcl -unmet

bench-speed: kit ## time the 45-point sweep: one ngspice per corner against one per point (not a test)
	$(TCLSH) tcl/bench_speed.tcl $(RUNS)/bench_speed

clean: ## remove every run folder
	rm -rf $(RUNS)
