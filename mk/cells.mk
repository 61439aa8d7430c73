# Cells: paint (Magic Tcl) -> GDS + .mag; LVS with extraction -> netlists; device count of the
# schematic and the extracted layout (devcount.ok exists only while it passes); logic check per corner.
CELL_DEPS := tech/utfa_draw.tcl spec/utfa_spec.tcl flow/common.tcl

define cell_rules
$(BUILD)/cells/$(1)/$(1).gds $(BUILD)/cells/$(1)/$(1).mag &: cells/$(1)/$(1).tcl flow/paint.tcl $(CELL_DEPS)
	$(TCLSH) flow/paint.tcl $(1)

$(BUILD)/cells/$(1)/lvs.rpt $(BUILD)/cells/$(1)/$(1).pex.spice $(BUILD)/cells/$(1)/$(1).lvs.spice &: \
		$(BUILD)/cells/$(1)/$(1).mag cells/$(1)/$(1).cdl flow/lvs.tcl flow/extract.tcl
	$(TCLSH) flow/lvs.tcl $(1)

$(BUILD)/cells/$(1)/devcount.ok: cells/$(1)/$(1).cdl $(BUILD)/cells/$(1)/$(1).lvs.spice cells/$(1)/$(1).func.tcl \
		flow/devcount.tcl $(CELL_DEPS)
	rm -f $$@; $(TCLSH) flow/devcount.tcl $(1) && touch $$@

$(BUILD)/cells/$(1)/sim.%.rpt: $(BUILD)/cells/$(1)/$(1).pex.spice cells/$(1)/$(1).v cells/$(1)/$(1).func.tcl flow/simulate.tcl
	$(TCLSH) flow/simulate.tcl $(1) -corner $$*

all: $(BUILD)/cells/$(1)/lvs.rpt $(BUILD)/cells/$(1)/devcount.ok $(foreach c,$(CORNERS),$(BUILD)/cells/$(1)/sim.$(c).rpt)
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))
