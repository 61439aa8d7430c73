# utfa_ha_1: what the cell does, read by characterization, Liberty, LEF and tests.
# Functions use Liberty syntax, which Tcl's expr also evaluates on 0/1 values. `compare`: the kit
# cells measured beside it on the independent bench, each with its pin map (kit pin -> cell pin).
# `targets` (issue 13): at most 5 sites, worst delay of each output <= 0.85 x ha_1's, total energy
# (driver included) <= ha_1's.
dict set cell_func utfa_ha_1 {
    inputs    {A B}
    outputs   {COUT SUM}
    functions {COUT {A&B} SUM {A^B}}
    devices   14
    compare   {sky130_fd_sc_hd__ha_1 {}}
    targets   {sites 5 delay {sky130_fd_sc_hd__ha_1 0.85} energy {sky130_fd_sc_hd__ha_1 1.0}}
}
