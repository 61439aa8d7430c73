# utfa_mac4 block: place and route, timing, sign-off

Written by flow/blockreport.tcl (make block). acc <= acc + a*b, 4x4 bits, 10-bit accumulator;
the utfa netlist places every Utfa cell (utfa_ha_1) where the kit netlist has kit
adders (blocks/utfa_mac4/gen.tcl says which goes where).
OpenROAD flow/route.tcl, seed 42, layers met1-met5;
slack in ns from OpenSTA with OpenRCX parasitics (corner:RC tt:nom ss:max), SDC from flow/sdc.tcl.
Utfa inputs: cells/utfa_ha_1/utfa_ha_1.lef, tech/utfa_dh.lef, lib/utfa__tt_025C_1v80.lib, lib/utfa__ss_n40C_1v60.lib; merged GDS with the cells' GDS from build/cells/.

| netlist | util % | core um2 | placed util | DRT violations | #stdCellPinNoAp | GRT overflow | tt setup / hold slack | ss setup / hold slack | DRC Magic / KLayout | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| utfa | 65 | 1126.08 | 0.703 | 0 | 0 | 0 | 12.7494 / 0.3328 | 5.5168 / 0.9312 | 0 / 0 | match |
| utfa | 80 | 922.1344 | 0.858 | 0 | 0 | 0 | 12.7245 / 0.3304 | 5.4681 / 0.9414 | 0 / 0 | match |
| kit | 65 | 1111.0656 | 0.699 | 0 | 0 | 0 | 12.6275 / 0.3176 | 4.7542 / 0.9466 | 0 / 0 | match |
| kit | 80 | 908.3712 | 0.854 | 0 | 0 | 0 | 12.5533 / 0.3579 | 4.6108 / 1.0666 | 0 / 0 | match |
