# utfa_mac4 block: place and route, timing, sign-off

Written by flow/blockreport.tcl (make block). acc <= acc + a*b, 4x4 bits, 10-bit accumulator;
the utfa netlist places every Utfa cell (utfa_ha_1, utfa_fa_mirror_1, utfa_fa_hyba_1, utfa_fa_hybb_1) where the kit netlist has kit
adders (blocks/utfa_mac4/gen.tcl says which goes where).
OpenROAD flow/route.tcl, seed 42, layers met1-met5, core aspect 1.2;
slack in ns from OpenSTA with OpenRCX parasitics (corner:RC tt:nom ss:max), SDC from flow/sdc.tcl.
Utfa inputs: cells/utfa_ha_1/utfa_ha_1.lef cells/utfa_fa_mirror_1/utfa_fa_mirror_1.lef cells/utfa_fa_hyba_1/utfa_fa_hyba_1.lef cells/utfa_fa_hybb_1/utfa_fa_hybb_1.lef, tech/utfa_dh.lef, lib/utfa__tt_025C_1v80.lib, lib/utfa__ss_n40C_1v60.lib; merged GDS with the cells' GDS from build/cells/.

| netlist | util % | core um2 | placed util | DRT violations | #stdCellPinNoAp | GRT overflow | tt setup / hold slack | ss setup / hold slack | DRC Magic / KLayout | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| utfa | 65 | 1388.832 | 0.683 | 0 | 0 | 0 | 12.8788 / 0.3318 | 1.8287 / 0.9285 | 0 / 0 | match |
| utfa | 80 | 1089.7952 | 0.868 | 0 | 0 | 0 | 12.7893 / 0.3373 | 1.6587 / 0.972 | 0 / 0 | match |
| kit | 65 | 1089.7952 | 0.714 | 0 | 0 | 0 | 12.6349 / 0.3062 | 4.7777 / 0.9318 | 0 / 0 | match |
| kit | 80 | 915.8784 | 0.848 | 0 | 0 | 0 | 12.6155 / 0.3585 | 4.7307 / 1.0035 | 0 / 0 | match |
