# Independent check (gate 8), datasheet, compare with the kit (gate 13). Per cell and corner:
#   build/bench/CELL/CORNER/results.tcl   the independent bench (four ngspice sessions side by side,
#                                          verify/bench.tcl, then rounds of short ones tuning the driver of
#                                          the re-simulated arc)
#   build/bench/CELL/CORNER/gate8.txt/.ok  `make verify-check`: Liberty (build/lib and committed lib/) and
#                                          datasheet vs bench; the gate itself runs in tests/test_independent.tcl
#   build/compare/KIT/KIT.pex.spice        kit cell Magic-extracted from the kit GDS (flow/kit_extract.tcl)
#   build/compare/CELL/KIT/CORNER/results.tcl  the same bench on each kit counterpart of the cell
#                                          (the `compare` entry of cells/CELL/CELL.func.tcl)
#   build/compare/CELL/NAME/NAME.spice     a composite of kit cells (cells/CELL/NAME.sp, named in the
#                                          `compare` entry) on their extractions (flow/kit_composite.tcl)
#   build/verify/CELL/CELL.datasheet.md    datasheet from the committed Liberty + LEF (verify/datasheet.tcl)
#   build/verify/compare.md                side-by-side report (verify/compare.tcl)
# `make verify-update` copies the datasheets to cells/CELL/ and the report to reports/ for committing;
# the tests check that the committed copies equal the regenerated ones.
VERIFY_SIM := verify/bench.tcl verify/sim.tcl verify/lib.tcl flow/common.tcl spec/utfa_spec.tcl
VERIFY_CHK := verify/check.tcl verify/ds.tcl
$(foreach k,$(CORNERS),$(eval VERIFY_LIB_$k := $(shell echo 'source spec/utfa_spec.tcl; puts [dict get $$utfa_spec corners $k liberty]' | $(TCLSH))))
# Kit counterparts of each cell, from its function file.
$(foreach c,$(CELLS),$(eval VERIFY_KITS_$c := $(shell echo 'source cells/$c/$c.func.tcl; puts [dict keys [dict get $$cell_func $c compare]]' | $(TCLSH))))

.PHONY: verify-update verify-check
verify: $(BUILD)/verify/compare.md

define VERIFY_CELL_CORNER
verify: $(BUILD)/bench/$1/$2/results.tcl
verify-check: $(BUILD)/bench/$1/$2/gate8.ok

$(BUILD)/bench/$1/$2/results.tcl: $(BUILD)/cells/$1/$1.pex.spice cells/$1/$1.func.tcl $(VERIFY_SIM)
	$(TCLSH) verify/bench.tcl $1 -corner $2 -nocheck

# The bench check of both the regenerated and the committed Liberty, and of the datasheet.
$(BUILD)/bench/$1/$2/gate8.ok: $(BUILD)/bench/$1/$2/results.tcl $(BUILD)/lib/utfa__$(VERIFY_LIB_$2).lib \
		lib/utfa__$(VERIFY_LIB_$2).lib cells/$1/$1.datasheet.md $(VERIFY_CHK)
	rm -f $$@
	$(TCLSH) verify/bench.tcl $1 -corner $2 -nosim -datasheet cells/$1/$1.datasheet.md > $(BUILD)/bench/$1/$2/gate8.txt && \
	$(TCLSH) verify/bench.tcl $1 -corner $2 -nosim -lib lib/utfa__$(VERIFY_LIB_$2).lib >> $(BUILD)/bench/$1/$2/gate8.txt && \
	touch $$@ || { tail -40 $(BUILD)/bench/$1/$2/gate8.txt; exit 1; }
endef

# The netlist of counterpart $2 of cell $1: a composite's (cells/$1/$2.sp) or the kit cell's extraction.
kit_netlist = $(if $(wildcard cells/$1/$2.sp),$(BUILD)/compare/$1/$2/$2.spice,$(BUILD)/compare/$2/$2.pex.spice)

# $4: the cell whose run of kit counterpart $2 cell $1 shares (verify/kitruns.tcl): itself, or an
# earlier cell of the list with the same pin map, inputs, outputs and functions, whose results it copies.
define VERIFY_KIT_CORNER
ifeq ($1,$4)
$(BUILD)/compare/$1/$2/$3/results.tcl: $(call kit_netlist,$1,$2) cells/$1/$1.func.tcl $(VERIFY_SIM)
	$(TCLSH) verify/bench.tcl $1 -corner $3 -netlist $$< -subckt $2 -out $(BUILD)/compare/$1/$2/$3 -nocheck
else
$(BUILD)/compare/$1/$2/$3/results.tcl: $(BUILD)/compare/$4/$2/$3/results.tcl cells/$1/$1.func.tcl verify/kitruns.tcl
	mkdir -p $$(dir $$@) && cp $$< $$@
endif
endef

define VERIFY_COMPOSITE
$(BUILD)/compare/$1/$2/$2.spice: cells/$1/$2.sp flow/kit_composite.tcl flow/common.tcl \
		$(foreach k,$(shell $(TCLSH) flow/kit_composite.tcl $1 $2 -parts),$(BUILD)/compare/$k/$k.pex.spice)
	$(TCLSH) flow/kit_composite.tcl $1 $2 -out $$@
endef

define VERIFY_CELL
verify: $(BUILD)/verify/$1/$1.datasheet.md

$(BUILD)/verify/$1/$1.datasheet.md: $(foreach k,$(CORNERS),lib/utfa__$(VERIFY_LIB_$k).lib) \
		cells/$1/$1.lef cells/$1/$1.cdl cells/$1/$1.func.tcl reports/swing.md verify/datasheet.tcl verify/ds.tcl verify/lib.tcl
	$(TCLSH) verify/datasheet.tcl $1
endef

$(foreach c,$(CELLS),$(eval $(call VERIFY_CELL,$c)))
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call VERIFY_CELL_CORNER,$c,$k))))
VERIFY_KITRUNS := $(shell $(TCLSH) verify/kitruns.tcl $(CELLS))
kitrun = $(word $2,$(subst :, ,$1))
$(foreach k,$(CORNERS),$(foreach r,$(VERIFY_KITRUNS),$(eval $(call VERIFY_KIT_CORNER,$(call kitrun,$r,1),$(call kitrun,$r,2),$k,$(call kitrun,$r,3)))))
$(foreach c,$(CELLS),$(foreach m,$(VERIFY_KITS_$c),$(if $(wildcard cells/$c/$m.sp),$(eval $(call VERIFY_COMPOSITE,$c,$m)))))

$(BUILD)/compare/%.pex.spice: flow/kit_extract.tcl flow/common.tcl
	$(TCLSH) flow/kit_extract.tcl $(notdir $*) -out $(dir $@)

$(BUILD)/verify/compare.md: verify/compare.tcl $(VERIFY_CHK) $(foreach c,$(CELLS),cells/$c/$c.lef) \
		$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(BUILD)/bench/$c/$k/results.tcl \
		$(foreach m,$(VERIFY_KITS_$c),$(BUILD)/compare/$c/$m/$k/results.tcl)))
	$(TCLSH) verify/compare.tcl -o $@ $(CELLS)

verify-update: $(BUILD)/verify/compare.md $(foreach c,$(CELLS),$(BUILD)/verify/$c/$c.datasheet.md)
	cp $(BUILD)/verify/compare.md reports/compare.md
	for c in $(CELLS); do cp $(BUILD)/verify/$$c/$$c.datasheet.md cells/$$c/$$c.datasheet.md; done
