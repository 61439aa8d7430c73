# utfa_fa_mirror_1: what the cell does, read by characterization, Liberty, LEF and tests.
# Functions use Liberty syntax, which Tcl's expr also evaluates on 0/1 values. `compare`: the kit
# cells measured beside it on the independent bench, each with its pin map (kit pin -> cell pin):
# fa_1 on every arc, maj3_1 on the COUT arcs, xor3_1 on the SUM arcs. `targets` (issue 13): 7 sites
# (the goal; the issue's limit is 8, the kit fa_1's area), worst delay of each output <= 0.85 x fa_1's
# and total energy (driver included) <= 0.95 x fa_1's, at each CI corner.
dict set cell_func utfa_fa_mirror_1 {
    inputs    {A B CIN}
    outputs   {COUT SUM}
    functions {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}
    devices   28
    compare   {sky130_fd_sc_hd__fa_1 {} sky130_fd_sc_hd__maj3_1 {C CIN X COUT} sky130_fd_sc_hd__xor3_1 {C CIN X SUM}}
    targets   {sites 7 delay {sky130_fd_sc_hd__fa_1 0.85} energy {sky130_fd_sc_hd__fa_1 0.95}}
}
