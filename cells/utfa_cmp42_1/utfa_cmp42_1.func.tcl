# utfa_cmp42_1: what the cell does, read by characterization, Liberty, LEF and tests.
# Functions use Liberty syntax, which Tcl's expr also evaluates on 0/1 values.
# X1+X2+X3+X4+CIN = SUM + 2 (CARRY + COUT); COUT = maj(X1,X2,X3) does not depend on CIN.
# `side_states worst`: 80 stimuli (input, side state) would each take the 7x7 grid; the Liberty
# has one timing group per arc and sense from the worst side state (flow/worst.tcl).
# `compare`: kit_fa_1x2.sp beside it, two kit fa_1 wired as the same 4:2 (its pins are the cell's).
# `targets`: area <= 0.9 x two kit fa_1 (36.0 um2: 14 sites, issue 7; issue 13's limit is 16); worst
# delay to SUM <= 1.5 x the kit fa_1's worst delay to SUM (issue 7); beside the two-fa_1 composite,
# worst delay of each output <= 0.85 x and total energy (driver included) <= 0.95 x (issue 13).
# `liberty_cpu_s` (issue 12): its tt Liberty in <= 300 s CPU (`make bench`; a cell without it: 60 s).
dict set cell_func utfa_cmp42_1 {
    inputs      {X1 X2 X3 X4 CIN}
    outputs     {SUM CARRY COUT}
    functions   {SUM {X1^X2^X3^X4^CIN} CARRY {((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)} COUT {(X1&X2)|(X1&X3)|(X2&X3)}}
    devices     56
    side_states worst
    liberty_cpu_s 300
    compare     {kit_fa_1x2 {}}
    targets     {sites 14 delay_to {SUM sky130_fd_sc_hd__fa_1 SUM 1.5} delay {kit_fa_1x2 0.85} energy {kit_fa_1x2 0.95}}
}
