# utfa_fa_mirror_1: 28T mirror full adder on the double-height template, painted by Magic Tcl.
# The cell is one mirror stage (tech/utfa_draw.tcl utfa::mirror_fa_stage, where its floorplan is
# described) between the rails and the pins, 10 sites. Its CDL follows the stage's series orders.
# Why 10 sites and not 8: eight sites hold seven gates a row, and every split of the 28 devices into two
# seven-gate strips shares a diffusion node between the rows (Z alone in the best splits, n and p) and
# puts COUTB's gates in the row without its drains;
# with the pins on li1 (two met1 tracks each) no row order tried routed in li1, met1 and poly without a
# crossing (UNMET.md, utfa_fa_mirror_1 area). The p stages are 0.5 um and the COUT inverter 0.45/0.65
# (issue 13): the energy target (0.95 x fa_1 with the driver) with the delay target still met.
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_fa_mirror_1 10 [file join $::utfa_root spec utfa_spec.tcl]
utfa::rails_strapped {VGND}
utfa::pwell -0.085 1.0
utfa::pwell 4.44 5.525
set hints [utfa::mirror_fa_stage 0]

# ---- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::mirror_fa_pins 0 {A {A 1 input} B {B 2 input} CIN {CIN 3 input} COUT {COUT 4 output} SUM {SUM 5 output}}
utfa::supplies 6
utfa::finish $::utfa_out $hints
