# Utfa: `make` builds, signs off and characterizes every cell, routes the block and writes reports;
# `make test` runs every gate and its planted faults. Each area's rules live in mk/*.mk.
SHELL   := /bin/bash
CELLS   := utfa_ha_1
CORNERS := tt ss
BUILD   := build
TCLSH   := tclsh
NPROC   := $(shell nproc)
export TMPDIR ?= /tmp

.PHONY: all test bench spec clean
all:

include $(sort $(wildcard mk/*.mk))

# Copy the customer's figures into the project, by command.
spec:
	cp ../shared/spec/utfa_spec.tcl spec/utfa_spec.tcl

test: all
	$(TCLSH) tests/run.tcl

clean:
	rm -rf $(BUILD)
