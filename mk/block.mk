# The block (gates 11, 12; name from spec `block name`, sources in blocks/<name>/): netlist
# simulation, OpenROAD place & route at each density, OpenRCX + OpenSTA (slack, power) per
# corner, merged GDS, Magic + KLayout DRC (both kit decks), Magic/netgen LVS, report.
# Per netlist N (utfa, kit) and density U (spec block utilisations), in build/block/N_U/:
#   route.ok  sta.ok  merged.gds  drc.ok  lvs.ok   (stamps exist only while the gate passes)
# The four routes are independent, so `make -j` runs them together (2 threads each).
# `make bench` adds the sweep (flow/blocksweep.tcl): the highest clean utilisation per netlist,
# written to the committed reports/block_sweep.rec that the report includes.
BLK_NETS  := utfa kit
spec_get   = $(shell echo 'source spec/utfa_spec.tcl; puts [dict get $$utfa_spec $1]' | $(TCLSH))
BLK_UTILS := $(call spec_get,block utilisations)
BLK_NAME  := $(call spec_get,block name)
BLK_SRC   := blocks/$(BLK_NAME)
BLK       := $(BUILD)/block
BLK_DEPS  := flow/common.tcl flow/blocklib.tcl spec/utfa_spec.tcl
BLK_KITV  := $(BLK_SRC)/$(BLK_NAME)_kit.v
BLK_UTFAV := $(BLK_SRC)/$(BLK_NAME).v
BLK_SDC   := $(BLK)/$(BLK_NAME).sdc
# Utfa cell inputs, every cell of the list: the committed LEF, Verilog, CDL and Liberty
# (make lef-update, make lib-update), the GDS from the build.
BLK_CELLLEF := $(foreach c,$(CELLS),cells/$c/$c.lef)
BLK_CELLV   := $(foreach c,$(CELLS),cells/$c/$c.v)
BLK_CELLCDL := $(foreach c,$(CELLS),cells/$c/$c.cdl)
BLK_CELLGDS := $(foreach c,$(CELLS),$(BUILD)/cells/$c/$c.gds)
BLK_LIBS    := $(wildcard lib/utfa__*.lib)
BLK_ROUTE   := flow/route.tcl flow/rowaudit.tcl flow/drtpins.tcl tech/utfa_dh.lef $(BLK_SDC) $(BLK_LIBS) $(BLK_DEPS)
blk_netv     = $(if $(filter utfa,$1),$(BLK_UTFAV) $(BLK_CELLLEF),$(BLK_KITV))

.PHONY: block block-update block-sweep
block: $(BLK)/block.md

# The committed report (tests check it equals the regenerated one).
block-update: $(BLK)/block.md
	cp $< reports/block.md

$(BLK_SDC): flow/sdc.tcl $(BLK_DEPS)
	$(TCLSH) flow/sdc.tcl write -out $@

$(BLK)/sim_%.ok: $(BLK_SRC)/gen.tcl $(BLK_SRC)/$(BLK_NAME)_tb.v $(BLK_SRC)/$(BLK_NAME)_ref.v \
                 $(BLK_UTFAV) $(BLK_KITV) $(BLK_CELLV) flow/blocksim.tcl $(BLK_DEPS)
	rm -f $@; $(TCLSH) flow/blocksim.tcl $* && touch $@

# $1 = netlist, $2 = utilisation
define BLK_RULES
$(BLK)/$1_$2/route.ok: $(call blk_netv,$1) $(BLK)/sim_$1.ok $(BLK_ROUTE)
	rm -f $$@; $(TCLSH) flow/route.tcl $1 $2 && touch $$@

$(BLK)/$1_$2/sta.ok: $(BLK)/$1_$2/route.ok $(BLK_LIBS) flow/sta.tcl flow/sdc.tcl
	rm -f $$@; $(TCLSH) flow/sta.tcl $1 $2 && \
	  $(TCLSH) flow/sdc.tcl check -sdc $(BLK_SDC) -record $(BLK)/$1_$2/sta.rec && touch $$@

$(BLK)/$1_$2/merged.gds: $(BLK)/$1_$2/route.ok $(if $(filter utfa,$1),$(BLK_CELLGDS)) flow/blockgds.tcl
	$(TCLSH) flow/blockgds.tcl $1 $2 || { rm -f $$@; exit 1; }

$(BLK)/$1_$2/drc.ok: $(BLK)/$1_$2/merged.gds flow/blockdrc.tcl flow/kdeck.tcl $(KDECK)
	rm -f $$@; $(TCLSH) flow/blockdrc.tcl $1 $2 && touch $$@

$(BLK)/$1_$2/lvs.ok: $(BLK)/$1_$2/merged.gds $(if $(filter utfa,$1),$(BLK_CELLCDL)) flow/blocklvs.tcl
	rm -f $$@; $(TCLSH) flow/blocklvs.tcl $1 $2 && touch $$@
endef
$(foreach n,$(BLK_NETS),$(foreach u,$(BLK_UTILS),$(eval $(call BLK_RULES,$n,$u))))

BLK_ALL := $(foreach n,$(BLK_NETS),$(foreach u,$(BLK_UTILS),$(foreach s,route sta drc lvs,$(BLK)/$(n)_$(u)/$(s).ok)))
$(BLK)/block.md: $(BLK_ALL) flow/blockreport.tcl reports/block_sweep.rec
	$(TCLSH) flow/blockreport.tcl

# The bench sweep, one netlist per job (each route 2 threads), then the committed record.
$(BLK)/sweep/%.rec: $(call blk_netv,utfa) $(BLK_KITV) $(BLK)/sim_%.ok $(BLK_ROUTE) flow/blocksweep.tcl
	$(TCLSH) flow/blocksweep.tcl $* -out $@

block-sweep: $(foreach n,$(BLK_NETS),$(BLK)/sweep/$n.rec)
	$(TCLSH) flow/blocksweep.tcl -merge reports/block_sweep.rec $^
