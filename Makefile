# Utfa: `make` builds, signs off and characterizes every cell, routes the block and writes reports;
# `make test` runs every gate and its planted faults. Each area's rules live in mk/*.mk.
SHELL   := /bin/bash
CORNERS := tt ss
BUILD   := build
TCLSH   := tclsh
NPROC   := $(shell nproc)
export TMPDIR ?= /tmp

# A target whose recipe failed is deleted (if the recipe changed it), so the next `make` runs the
# recipe again instead of taking a failed run's output for a pass: e.g. flow/lvs.tcl writes
# lvs.rpt with its FAIL reasons and exits 1. The reports a gate keeps for reading are no targets
# (drc.rpt beside the drc.ok stamp, lvs.out, gate8.txt) and stay; `make bench` is phony and keeps
# reports/bench.md of a failed CI run on purpose, which records it as not met.
.DELETE_ON_ERROR:

# The cell list: adding a cell is its folder under cells/ plus one line here.
# (Every make rule and test loops over it; Tcl reads it with utfa_cells in flow/common.tcl.)
CELLS :=
CELLS += utfa_ha_1
CELLS += utfa_fa_mirror_1
CELLS += utfa_fa_hyba_1
CELLS += utfa_fa_hybb_1
CELLS += utfa_cmp42_1

# The stages (.ci/run times each): cells (paint, sign-off, logic check, LEF, pin access), then
# char (Liberty), verify (independent bench, comparison with the kit, datasheets) and block
# (routing and sign-off of the block), which need only the cells and run side by side.
.PHONY: all test bench spec clean kitcheck cells char verify block
all: kitcheck cells char verify block
cells char verify block: kitcheck

# The run's start, so a test can prove nothing under $PDK_ROOT is newer.
$(shell mkdir -p $(BUILD) && { [ -f $(BUILD)/run.start ] || touch $(BUILD)/run.start; })

kitcheck:
	@$(TCLSH) flow/kitcheck.tcl

# The kit's sky130A.lydrc with its front-end group switched on (flow/kdeck.tcl), a DRC deck of the
# cell and block gates; its rule is in mk/physical.mk (the block's rules read this name first).
KDECK := $(BUILD)/klayout/sky130A_feol.lydrc

include $(sort $(wildcard mk/*.mk))

# Copy the customer's figures into the project, by command.
spec:
	cp ../shared/spec/utfa_spec.tcl spec/utfa_spec.tcl

test: all
	$(TCLSH) tests/run.tcl

clean:
	rm -rf $(BUILD)
