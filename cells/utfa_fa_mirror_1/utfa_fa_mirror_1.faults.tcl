# Planted-fault sites of utfa_fa_mirror_1 (um, from its painting script), read by the tests:
#   node_cut      erased, cuts COUTB's strap between the carry stage's drain wall and the
#                 icout/CO gate column that feeds the sum stage (LVS and the logic check must fail)
#   only_contact  erased, removes COUTB's only n-diffusion contact (LVS must fail)
#   output_split  the erase cuts SUM's li1 in two; the label names the cut-off piece SUM too
#                 (two labels of one signal must be rejected)
dict set cell_faults utfa_fa_mirror_1 {
    node_cut     {{locali 2.3 1.075 2.5 1.245}}
    only_contact {{ndiffc 2.76 0.425 2.93 0.595}}
    output_split {{locali 3.86 4.5 4.03 4.7} {SUM locali 3.86 4.75 4.03 4.95}}
}
