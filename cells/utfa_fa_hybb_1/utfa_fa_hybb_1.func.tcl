# utfa_fa_hybb_1: what the cell does, read by characterization, Liberty, LEF and tests.
# Functions use Liberty syntax, which Tcl's expr also evaluates on 0/1 values. `compare`: the kit
# cells measured beside it on the independent bench, each with its pin map (kit pin -> cell pin).
# `targets` (issue 6): total internal energy over all arcs, driver energy included, <= 0.7 x fa_1's.
dict set cell_func utfa_fa_hybb_1 {
    inputs    {A B CIN}
    outputs   {COUT SUM}
    functions {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}
    devices   22
    compare   {sky130_fd_sc_hd__fa_1 {} sky130_fd_sc_hd__maj3_1 {C CIN X COUT} sky130_fd_sc_hd__xor3_1 {C CIN X SUM}}
    targets   {energy {sky130_fd_sc_hd__fa_1 0.7}}
}
