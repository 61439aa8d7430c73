# Unmet figures

One row per figure the library does not meet yet. CI prints this file; no release is cut while it holds a row.

| figure | target | reached | issue |
|---|---|---|---|
| block (spec `block`) | `utfa_mac8`: 8x8 MAC, 20-bit accumulator, carry-save tree of utfa_cmp42_1 and utfa_fa_* cells, routed at 65 % and 80 % | `utfa_mac4` (4x4, utfa_ha_1 only) routed at 65 % and 80 %; the FA and 4:2 cells are not drawn yet | 2 |
| central cells (requirement 2) | utfa_fa_mirror_1, utfa_fa_hyba_1, utfa_fa_hybb_1, utfa_cmp42_1 | utfa_ha_1 only | 2 |
