# Physical sign-off (gates 2, 3, 10), per cell in build/cells/CELL/:
#   context/contexts.txt + {taps,array,abut,inv,rows}.gds  context layouts with kit cells (flow/context.tcl)
#   drc.rpt, drc.ok    Magic drc(full) on the cell and each context (flow/drc.tcl)
#   kdrc.rpt, kdrc.ok  kit KLayout deck on the cell and each context (flow/kdrc.tcl)
#   xor.rpt, xor.ok    KLayout XOR against every kit cell (flow/xor.tcl)
# The .ok stamps exist only while the gate passes; the reports stay for reading.
PHYS_DEPS := flow/common.tcl flow/physical.tcl spec/utfa_spec.tcl

define PHYS_CELL
cells: $(BUILD)/cells/$1/drc.ok $(BUILD)/cells/$1/kdrc.ok $(BUILD)/cells/$1/xor.ok

$(BUILD)/cells/$1/context/contexts.txt: $(BUILD)/cells/$1/$1.gds flow/context.tcl flow/context.py $(PHYS_DEPS)
	$(TCLSH) flow/context.tcl $1

$(BUILD)/cells/$1/drc.ok: $(BUILD)/cells/$1/context/contexts.txt flow/drc.tcl
	rm -f $$@; $(TCLSH) flow/drc.tcl $1 && touch $$@

$(BUILD)/cells/$1/kdrc.ok: $(BUILD)/cells/$1/context/contexts.txt flow/kdrc.tcl
	rm -f $$@; $(TCLSH) flow/kdrc.tcl $1 && touch $$@

$(BUILD)/cells/$1/xor.ok: $(BUILD)/cells/$1/$1.gds flow/xor.tcl flow/xor.py $(PHYS_DEPS)
	rm -f $$@; $(TCLSH) flow/xor.tcl $1 && touch $$@
endef

$(foreach c,$(CELLS),$(eval $(call PHYS_CELL,$c)))
