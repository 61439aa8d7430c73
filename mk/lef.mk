# LEF, site, template (gate 1) and pin access (gate 6). Per cell, in build/cells/CELL/:
#   CELL.lef (Magic lef write -toplayer from CELL.mag, checked; a failing one is left as CELL.lef.bad),
#   CELL.template.ok, CELL.pinaccess.ok (table in CELL.pinaccess.txt)
# `make lef-update` copies the regenerated LEFs to cells/CELL/CELL.lef and the pin-access report
# (build/pinaccess.md, flow/pinreport.tcl) to reports/pinaccess.md for committing.
LEF_DEPS := flow/common.tcl spec/utfa_spec.tcl
GDS_DEPS := flow/template.tcl flow/gdsgeom.py $(LEF_DEPS)

.PHONY: lef-update
cells: tech/utfa_dh.lef $(foreach c,$(CELLS),$(BUILD)/cells/$c/$c.lef \
     $(BUILD)/cells/$c/$c.template.ok $(BUILD)/cells/$c/$c.pinaccess.ok)

tech/utfa_dh.lef: flow/site.tcl $(LEF_DEPS)
	$(TCLSH) flow/site.tcl

$(BUILD)/cells/%.lef: $(BUILD)/cells/%.mag flow/lef.tcl $(LEF_DEPS)
	$(TCLSH) flow/lef.tcl $(notdir $*)

$(BUILD)/cells/%.template.ok: $(BUILD)/cells/%.gds $(GDS_DEPS)
	$(TCLSH) flow/template.tcl $(notdir $*) && touch $@

$(BUILD)/cells/%.pinaccess.ok: $(BUILD)/cells/%.lef $(BUILD)/cells/%.gds flow/pinaccess.tcl flow/lef.tcl $(GDS_DEPS)
	$(TCLSH) flow/pinaccess.tcl $(notdir $*) && touch $@

# The per-pin track counts of every cell, committed as reports/pinaccess.md.
cells: $(BUILD)/pinaccess.md
$(BUILD)/pinaccess.md: $(foreach c,$(CELLS),$(BUILD)/cells/$c/$c.pinaccess.ok) flow/pinreport.tcl Makefile
	$(TCLSH) flow/pinreport.tcl -out $@

lef-update: $(foreach c,$(CELLS),$(BUILD)/cells/$c/$c.lef) $(BUILD)/pinaccess.md
	for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef cells/$$c/$$c.lef; done
	cp $(BUILD)/pinaccess.md reports/pinaccess.md
