# Planted-fault sites of utfa_fa_hyba_1 (um, from its painting script), read by the tests:
#   node_cut      erased, cuts H (A xor B) between the XOR's n drains and the rest of the node: the
#                 p pair alone then drives H, which falls only to |Vtp| (LVS and the logic check fail)
#   only_contact  erased, removes N0's only diffusion contact (the two carry-mux drains; LVS must fail)
#   output_split  the erase cuts SUM's li1 in two; the label names the cut-off piece SUM too
#                 (two labels of one signal must be rejected)
dict set cell_faults utfa_fa_hyba_1 {
    node_cut     {{locali 1.55 1.0 1.73 1.2}}
    only_contact {{ndiffc 3.235 0.675 3.405 0.845}}
    output_split {{locali 4.23 4.45 4.41 4.65} {SUM locali 4.26 4.8 4.38 5.0}}
}
