# Planted-fault sites of utfa_fa_hybb_1 (um, from its painting script), read by the tests:
#   node_cut      erased, cuts H (A xor B) between the XOR's n drains and the rest of the node: the
#                 p pair alone then drives H, which falls only to |Vtp| (LVS and the logic check fail)
#   only_contact  erased, removes the only diffusion contact of the carry gates' n drains (MN6/MN7,
#                 node N0; LVS must fail)
#   output_split  the erase cuts SUM's li1 wall in two above the sumb poly; the label names the
#                 cut-off piece SUM too (two labels of one signal must be rejected)
dict set cell_faults utfa_fa_hybb_1 {
    node_cut     {{locali 1.55 1.0 1.73 1.2}}
    only_contact {{ndiffc 3.035 0.675 3.205 0.845}}
    output_split {{locali 4.96 4.45 5.24 4.65} {SUM locali 5.04 4.8 5.16 5.0}}
}
