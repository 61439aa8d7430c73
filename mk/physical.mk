# Physical sign-off (gates 2, 3, 10), per cell in build/cells/CELL/:
#   context/contexts.txt + {taps,array,abut,inv,rows}.gds  context layouts with kit cells (flow/context.tcl)
#   drc.rpt, drc.ok    Magic drc(full) on the cell and each context (flow/drc.tcl)
#   kdrc.rpt, kdrc.ok  the kit's KLayout decks, sky130A_mr.drc and sky130A.lydrc with FEOL on (its
#                      copy build/klayout/sky130A_feol.lydrc), on the cell and each context (flow/kdrc.tcl)
#   xor.rpt, xor.ok    KLayout XOR against every kit cell (flow/xor.tcl)
# The .ok stamps exist only while the gate passes; the reports stay for reading.
PHYS_DEPS := flow/common.tcl flow/physical.tcl spec/utfa_spec.tcl

define PHYS_CELL
cells: $(BUILD)/cells/$1/drc.ok $(BUILD)/cells/$1/kdrc.ok $(BUILD)/cells/$1/xor.ok

$(BUILD)/cells/$1/context/contexts.txt: $(BUILD)/cells/$1/$1.gds flow/context.tcl flow/context.py $(PHYS_DEPS)
	$(TCLSH) flow/context.tcl $1

$(BUILD)/cells/$1/drc.ok: $(BUILD)/cells/$1/context/contexts.txt flow/drc.tcl
	rm -f $$@; $(TCLSH) flow/drc.tcl $1 && touch $$@

$(BUILD)/cells/$1/kdrc.ok: $(BUILD)/cells/$1/context/contexts.txt flow/kdrc.tcl flow/kdeck.tcl $(KDECK)
	rm -f $$@; $(TCLSH) flow/kdrc.tcl $1 && touch $$@

$(BUILD)/cells/$1/xor.ok: $(BUILD)/cells/$1/$1.gds flow/xor.tcl flow/xor.py $(PHYS_DEPS)
	rm -f $$@; $(TCLSH) flow/xor.tcl $1 && touch $$@
endef

$(foreach c,$(CELLS),$(eval $(call PHYS_CELL,$c)))

# The deck copy: the kit's file with its one `FEOL = false` line set true (never under $PDK_ROOT).
$(KDECK): flow/kdeck.tcl flow/common.tcl $(wildcard $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc)
	$(TCLSH) flow/kdeck.tcl copy $@
