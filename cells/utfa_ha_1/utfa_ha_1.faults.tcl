# Planted-fault sites of utfa_ha_1 (um, from its painting script), read by the tests:
#   node_cut      erased, cuts the SUMB node between its n drain and p drain (LVS and the logic check must fail)
#   only_contact  erased, removes SUMB's only n-diffusion contact (LVS must fail)
#   output_split  the erase cuts SUM's li1 wall in two; the label names the cut-off piece SUM too
#                 (two labels of one signal must be rejected)
dict set cell_faults utfa_ha_1 {
    node_cut     {{locali 0.6 3.8 0.8 4.0}}
    only_contact {{ndiffc 0.615 4.845 0.785 5.015}}
    output_split {{locali 2.0 3.55 2.25 3.95} {SUM locali 2.045 3.2 2.215 3.4}}
}
