# Planted-fault sites of utfa_ha_1 (um, from its painting script), read by the tests:
#   node_cut      erased, cuts the SUMB node between its n drain and p drain (LVS and the logic check must fail)
#   only_contact  erased, removes SUMB's only n-diffusion contact (LVS must fail)
#   output_split  the erase cuts SUM's li1 in two; the label names the cut-off piece SUM too
#                 (two labels of one signal must be rejected)
dict set cell_faults utfa_ha_1 {
    node_cut     {{locali 1.0 3.435 1.2 3.605}}
    only_contact {{ndiffc 0.79 4.595 0.96 4.765}}
    output_split {{locali 2.31 4.0 2.48 4.5} {SUM locali 2.31 3.1 2.48 3.27}}
}
