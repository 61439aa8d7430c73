# Pin access

Written by flow/pinreport.tcl from the pin-access gate (flow/pinaccess.tcl): per signal pin,
the on-grid met1 tracks (y = 0.17 + k x 0.34 um) from which an L1M1 via reaches
the pin's li1 clear of the cell's other met1. The gate wants 2 or more on every pin.

| cell | pin | tracks | track y (um) |
|---|---|---|---|
| utfa_ha_1 | A | 3 | 3.570, 3.910, 4.250 |
| utfa_ha_1 | B | 2 | 0.850, 1.190 |
| utfa_ha_1 | COUT | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_ha_1 | SUM | 6 | 3.230, 3.570, 3.910, 4.250, 4.590, 4.930 |
| utfa_fa_mirror_1 | A | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_fa_mirror_1 | B | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_fa_mirror_1 | CIN | 3 | 3.910, 4.250, 4.590 |
| utfa_fa_mirror_1 | COUT | 5 | 0.510, 0.850, 1.190, 1.530, 1.870 |
| utfa_fa_mirror_1 | SUM | 5 | 3.570, 3.910, 4.250, 4.590, 4.930 |
| utfa_fa_hyba_1 | A | 5 | 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_fa_hyba_1 | B | 2 | 1.870, 2.210 |
| utfa_fa_hyba_1 | CIN | 3 | 0.850, 1.190, 1.530 |
| utfa_fa_hyba_1 | COUT | 4 | 3.910, 4.250, 4.590, 4.930 |
| utfa_fa_hyba_1 | SUM | 5 | 3.570, 3.910, 4.250, 4.590, 4.930 |
| utfa_fa_hybb_1 | A | 5 | 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_fa_hybb_1 | B | 2 | 1.870, 2.210 |
| utfa_fa_hybb_1 | CIN | 5 | 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_fa_hybb_1 | COUT | 4 | 3.910, 4.250, 4.590, 4.930 |
| utfa_fa_hybb_1 | SUM | 5 | 3.570, 3.910, 4.250, 4.590, 4.930 |
| utfa_cmp42_1 | X1 | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_cmp42_1 | X2 | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_cmp42_1 | X3 | 3 | 3.910, 4.250, 4.590 |
| utfa_cmp42_1 | X4 | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_cmp42_1 | CIN | 6 | 0.510, 0.850, 1.190, 1.530, 1.870, 2.210 |
| utfa_cmp42_1 | SUM | 5 | 3.570, 3.910, 4.250, 4.590, 4.930 |
| utfa_cmp42_1 | CARRY | 5 | 0.510, 0.850, 1.190, 1.530, 1.870 |
| utfa_cmp42_1 | COUT | 5 | 0.510, 0.850, 1.190, 1.530, 1.870 |
