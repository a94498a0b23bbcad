# eddy-readout: sign-off of the column, one small target per step.
# `make help` lists the targets. Run folders live under runs/ (git-ignored),
# one per step; every step fails on a miss.

SHARED ?= ../shared
RUNS   := runs
TCLSH  := tclsh
export OMP_NUM_THREADS := 1

.PHONY: help kit refs sim layout drc lvs pex check signoff faults test unmet clean

help: ## list the targets
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z]+):.*## /  make \1\t/' | expand -t 20

kit: ## check the process kit and every tool (prints nokit: <what> and fails if one is missing)
	@$(TCLSH) tcl/kit.tcl

refs: ## copy ../shared/refs and its INDEX.md into docs/refs, unchanged
	@test -f $(SHARED)/refs/INDEX.md || { echo "no $(SHARED)/refs/INDEX.md"; exit 1; }
	@mkdir -p docs/refs
	cp $(SHARED)/refs/* docs/refs/
	@for f in $(SHARED)/refs/*; do cmp -s "$$f" "docs/refs/$${f##*/}" || { echo "docs/refs/$${f##*/} differs"; exit 1; }; done

sim: kit ## SC gain-of-4 bench on the schematic at the CI corners
	$(TCLSH) tcl/bench.tcl -dut cells/ota.spice -run $(RUNS)/sim -view sch

layout: kit ## draw the OTA (layout/ota.tcl) into runs/layout
	$(TCLSH) signoff/layout.tcl $(RUNS)/layout

drc: layout ## Magic drc(full) and KLayout sky130A_mr.drc (feol, beol): zero errors on both
	rm -rf $(RUNS)/drc && mkdir -p $(RUNS)/drc && cp $(RUNS)/layout/*.mag $(RUNS)/layout/ota.gds $(RUNS)/drc/
	$(TCLSH) signoff/drc.tcl $(RUNS)/drc

lvs: layout ## Magic extraction + netgen against cells/ota.spice: unique match, pins, properties
	rm -rf $(RUNS)/lvs && mkdir -p $(RUNS)/lvs && cp $(RUNS)/layout/*.mag $(RUNS)/lvs/
	$(TCLSH) signoff/lvs.tcl $(RUNS)/lvs cells/ota.spice

pex: layout ## flat RC extraction, then the bench re-run on the extracted netlist
	$(TCLSH) signoff/pex.tcl $(RUNS)/layout $(RUNS)/pex
	$(TCLSH) tcl/bench.tcl -dut $(RUNS)/pex/ota_pex.spice -run $(RUNS)/pex/sim -view pex

check: ## hold the schematic and extracted figures against spec/spec.tcl
	$(TCLSH) tcl/check.tcl $(RUNS)/sim/results.tcl $(RUNS)/pex/sim/results.tcl

signoff: sim drc lvs pex ## the main job: all of the above, ending in the sign-off report
	$(TCLSH) tcl/report.tcl $(RUNS)

faults: kit ## plant the faults in scratch copies; fails unless every check catches its fault
	$(TCLSH) tcl/faults.tcl $(RUNS)/faults

test: ## the tcltest suite; ends with "N passed, N failed"
	$(TCLSH) tests/all.tcl

unmet: ## print the unmet list
	@$(TCLSH) tcl/check.tcl -unmet

clean: ## remove every run folder
	rm -rf $(RUNS)
