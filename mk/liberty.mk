# Characterization and Liberty (gates 7 and 9).
#   build/char/CORNER/driver.tcl      the active input driver's wire capacitance per index slew, one
#                                      ngspice session per corner (flow/driver.tcl)
#   build/char/CORNER/CELL.char.tcl   four ngspice sessions side by side per cell and corner (flow/characterize.tcl),
#                                      each input driven by that kit driver
#   build/lib/utfa__<liberty>.lib      per corner in CORNERS (flow/liberty.tcl)
# `make lib-update` copies build/lib/*.lib to lib/ for committing; `make verilog` writes the
# specify blocks of cells/CELL/CELL.v from the committed tt Liberty; `make bench` prints CPU seconds.
LIB_DEPS := flow/common.tcl flow/ngspice.tcl spec/utfa_spec.tcl

# Liberty name of a corner, from the spec (tt -> tt_025C_1v80).
lib_name = $(shell echo 'source spec/utfa_spec.tcl; puts [dict get $$utfa_spec corners $1 liberty]' | $(TCLSH))
$(foreach c,$(CORNERS),$(eval LIB_NAME_$c := $(call lib_name,$c)))
LIB_FILES := $(foreach c,$(CORNERS),$(BUILD)/lib/utfa__$(LIB_NAME_$c).lib)

# The extracted netlist once the cell flow makes it; until then the CDL (the schematic written apart
# from the layout) stands in.
lib_netlist = $(if $(or $(wildcard mk/cells.mk),$(wildcard $(BUILD)/cells/$1/$1.pex.spice)),$(BUILD)/cells/$1/$1.pex.spice,cells/$1/$1.cdl)
# Area from the regenerated LEF (mk/lef.mk), or the committed one when there is no layout.
lib_lef = $(if $(or $(wildcard mk/cells.mk),$(wildcard $(BUILD)/cells/$1/$1.mag)),$(BUILD)/cells/$1/$1.lef,cells/$1/$1.lef)

.PHONY: lib-update verilog bench
char: $(LIB_FILES)

$(foreach k,$(CORNERS),$(eval $(BUILD)/char/$k/driver.tcl: flow/driver.tcl $(LIB_DEPS)))
$(BUILD)/char/%/driver.tcl:
	$(TCLSH) flow/driver.tcl $* -out $@

# The logic check's swing data (its settle time) is read when there (order-only: rewriting it after
# a Verilog refresh must not re-characterize; a new layout changes the netlist anyway).
define LIB_CHAR_RULE
$(BUILD)/char/$2/$1.char.tcl: $(call lib_netlist,$1) cells/$1/$1.func.tcl flow/characterize.tcl flow/worst.tcl \
		$(BUILD)/char/$2/driver.tcl $(LIB_DEPS) | $(BUILD)/cells/$1/swing.$2.tcl
	$(TCLSH) flow/characterize.tcl $1 -corner $2 -netlist $(call lib_netlist,$1) -driver $(BUILD)/char/$2/driver.tcl -out $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(eval $(call LIB_CHAR_RULE,$c,$k))))

define LIB_RULE
$(BUILD)/lib/utfa__$(LIB_NAME_$1).lib: $(foreach c,$(CELLS),$(BUILD)/char/$1/$c.char.tcl $(call lib_lef,$c)) flow/liberty.tcl $(LIB_DEPS)
	$(TCLSH) flow/liberty.tcl $1 $(CELLS) -chardir $(BUILD)/char/$1 $(foreach c,$(CELLS),-lef $c=$(call lib_lef,$c)) -out $$@
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULE,$k)))

lib-update: $(LIB_FILES)
	mkdir -p lib && cp $(LIB_FILES) lib/

verilog:
	for c in $(CELLS); do $(TCLSH) flow/specify.tcl $$c || exit 1; done

# `make bench` writes reports/bench.md (flow/benchreport.tcl): CPU and wall seconds (GNU time,
# user + system of all children) of the tt driver calibration, then of the tt Liberty of each cell
# from a clean characterization folder with that calibration (target: the function file's
# liberty_cpu_s, else BENCH_CHAR_S), then of the CI stages (.ci/stages) in a clean copy of the tree
# taken first, with ../shared beside it as CI has it (the flow scripts write under their own
# tree's build/), against BENCH_CI_WALL_S and BENCH_CI_CPU_S; then the block sweep (mk/block.mk)
# and reports/block.md, which includes its record (the copy must not see either half-written).
BENCH_CHAR_S    := 60
BENCH_CI_WALL_S := 900
BENCH_CI_CPU_S  := 5400
bench: $(foreach c,$(CELLS),$(call lib_netlist,$c) $(call lib_lef,$c))
	@set -e; d=$$(mktemp -d); nproc > $$d/cores; mkdir -p $$d/char $$d/ci $$d/copy; \
	tar -C . --exclude=./build --exclude=./.git -cf - . | tar -C $$d/copy -xf - ; ln -s $$(cd .. && pwd)/shared $$d/shared; \
	/usr/bin/time -f '%e %U %S' -o $$d/driver.time $(TCLSH) flow/driver.tcl tt -out $$d/char/driver.tcl > $$d/char.log; \
	$(foreach c,$(CELLS),/usr/bin/time -f '%e %U %S' -o $$d/char_$c.time sh -c "$(TCLSH) flow/characterize.tcl $c -corner tt \
	  -netlist $(call lib_netlist,$c) -driver $$d/char/driver.tcl -out $$d/char/$c.char.tcl >> $$d/char.log && \
	  $(TCLSH) flow/liberty.tcl tt $c -chardir $$d/char -lef $c=$(call lib_lef,$c) -out $$d/$c.lib >> $$d/char.log"; \
	  echo "bench: tt Liberty of $c: $$(cat $$d/char_$c.time)";) \
	rc=0; bash $$d/copy/.ci/stages > $$d/stages.log 2>&1 || rc=$$?; tail -12 $$d/stages.log; \
	cp $$d/copy/build/ci/*.time $$d/copy/build/ci/*.rc $$d/copy/build/ci/total.wall $$d/ci/; \
	$(TCLSH) flow/benchreport.tcl -dir $$d -char-cpu $(BENCH_CHAR_S) -ci-wall $(BENCH_CI_WALL_S) -ci-cpu $(BENCH_CI_CPU_S); \
	if [ $$rc != 0 ]; then echo "bench: the CI stages failed (exit $$rc; the report says so), see $$d/stages.log"; exit 1; fi; \
	rm -rf $$d
	$(MAKE) block-sweep block-update
