# Cells: paint (Magic Tcl) -> GDS + .mag; LVS on the extraction of the GDS -> netlists; device count of the
# schematic and the extracted layout (devcount.ok exists only while it passes); logic check with
# settling per spec corner (sim.CORNER.rpt), which also writes the swing data (swing.CORNER.tcl);
# build/swing.md gathers them (flow/swingreport.tcl), `make swing-update` commits it to reports/.
# A failed LVS or logic check leaves neither its report nor the netlists it wrote (the Makefile's
# .DELETE_ON_ERROR), so the next make runs it again; its reasons are in make's output, netgen's
# own report in lvs.out.
SIM_CORNERS := $(shell echo 'source spec/utfa_spec.tcl; puts [dict keys [dict get $$utfa_spec corners]]' | $(TCLSH))
CELL_DEPS := tech/utfa_draw.tcl spec/utfa_spec.tcl flow/common.tcl

define cell_rules
$(BUILD)/cells/$(1)/$(1).gds $(BUILD)/cells/$(1)/$(1).mag &: cells/$(1)/$(1).tcl flow/paint.tcl $(CELL_DEPS)
	$(TCLSH) flow/paint.tcl $(1)

$(BUILD)/cells/$(1)/lvs.rpt $(BUILD)/cells/$(1)/$(1).pex.spice $(BUILD)/cells/$(1)/$(1).lvs.spice &: \
		$(BUILD)/cells/$(1)/$(1).gds cells/$(1)/$(1).cdl flow/lvs.tcl flow/extract.tcl flow/devcount.tcl flow/contacts.py \
		flow/physical.tcl flow/common.tcl
	$(TCLSH) flow/lvs.tcl $(1)

$(BUILD)/cells/$(1)/devcount.ok: cells/$(1)/$(1).cdl $(BUILD)/cells/$(1)/$(1).lvs.spice cells/$(1)/$(1).func.tcl \
		flow/devcount.tcl $(CELL_DEPS)
	rm -f $$@; $(TCLSH) flow/devcount.tcl $(1) && touch $$@

$(BUILD)/cells/$(1)/sim.%.rpt $(BUILD)/cells/$(1)/swing.%.tcl: $(BUILD)/cells/$(1)/$(1).pex.spice cells/$(1)/$(1).v \
		cells/$(1)/$(1).func.tcl cells/$(1)/$(1).cdl flow/simulate.tcl flow/devcount.tcl
	$(TCLSH) flow/simulate.tcl $(1) -corner $$*

cells: $(BUILD)/cells/$(1)/lvs.rpt $(BUILD)/cells/$(1)/devcount.ok $(foreach c,$(SIM_CORNERS),$(BUILD)/cells/$(1)/sim.$(c).rpt)
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

.PHONY: swing-update
cells: $(BUILD)/swing.md
$(BUILD)/swing.md: $(foreach c,$(CELLS),$(foreach k,$(SIM_CORNERS),$(BUILD)/cells/$c/swing.$k.tcl)) flow/swingreport.tcl Makefile
	$(TCLSH) flow/swingreport.tcl -out $@

swing-update: $(BUILD)/swing.md
	cp $(BUILD)/swing.md reports/swing.md
