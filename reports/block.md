# utfa_mac8 block: place and route, timing, power, sign-off

Written by flow/blockreport.tcl (make block). acc <= acc + a*b, a and b 8-bit unsigned, acc 20-bit, synchronous reset;
blocks/utfa_mac8/gen.tcl writes both netlists and says which cell goes where. The utfa netlist places
every Utfa cell where the kit netlist has kit adders (a 4:2 compressor as two kit fa_1); cells per master:

| master | utfa | kit |
|---|---|---|
| sky130_fd_sc_hd__and2_1 | 64 | 64 |
| sky130_fd_sc_hd__and2b_1 | 20 | 20 |
| sky130_fd_sc_hd__buf_2 | 2 | 2 |
| sky130_fd_sc_hd__buf_4 | 1 | 1 |
| sky130_fd_sc_hd__clkbuf_2 | 2 | 2 |
| sky130_fd_sc_hd__dfxtp_1 | 20 | 20 |
| sky130_fd_sc_hd__fa_1 | 0 | 65 |
| sky130_fd_sc_hd__ha_1 | 0 | 16 |
| sky130_fd_sc_hd__mux2_1 | 7 | 7 |
| sky130_fd_sc_hd__or2_1 | 1 | 1 |
| sky130_fd_sc_hd__xor2_1 | 3 | 3 |
| utfa_cmp42_1 | 18 | 0 |
| utfa_fa_hyba_1 | 2 | 0 |
| utfa_fa_hybb_1 | 10 | 0 |
| utfa_fa_mirror_1 | 17 | 0 |
| utfa_ha_1 | 16 | 0 |

OpenROAD flow/route.tcl, seed 42, layers met1-met5, core aspect 1.2.
Utfa inputs: cells/utfa_ha_1/utfa_ha_1.lef cells/utfa_fa_mirror_1/utfa_fa_mirror_1.lef cells/utfa_fa_hyba_1/utfa_fa_hyba_1.lef cells/utfa_fa_hybb_1/utfa_fa_hybb_1.lef cells/utfa_cmp42_1/utfa_cmp42_1.lef, tech/utfa_dh.lef, lib/utfa__tt_025C_1v80.lib, lib/utfa__ss_n40C_1v60.lib; merged GDS with the cells' GDS from build/cells/.

## Routing

DRT violations: the last DRT-0199 count; pin access: #stdCellPinNoAp and DRT-0073 lines; GRT overflow: the
GRT-0096 total; after iteration 1: detailed_route's report of its 1st optimization iteration (the 0th is the
initial route), and of those the ones whose box touches a signal pin shape of an adder instance
(utfa_cmp42_1, utfa_fa_hyba_1, utfa_fa_hybb_1, utfa_fa_mirror_1, utfa_ha_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__ha_1; flow/drtpins.tcl); iterations: DRT iterations run, the 0th included.
Placed utilisation: every instance (taps and antenna diodes included) over the core, before fill.

| netlist | util % | core um2 | placed util | DRT violations | #stdCellPinNoAp | DRT-0073 | GRT overflow | violations after iteration 1 | of them at adder pins | DRT iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| utfa | 65 | 4624.4352 | 0.662 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |
| utfa | 80 | 3773.6192 | 0.805 | 0 | 0 | 0 | 0 | 6 | 0 | 4 |
| kit | 65 | 4001.3376 | 0.661 | 0 | 0 | 0 | 0 | 10 | 0 | 4 |
| kit | 80 | 3243.1104 | 0.81 | 0 | 0 | 0 | 0 | 13 | 5 | 4 |

## Timing, power, sign-off

Slack in ns from OpenSTA with OpenRCX parasitics (corner:RC tt:nom ss:max), SDC from flow/sdc.tcl (clock period 20.0 ns).
Total power at tt (OpenSTA report_power, the same parasitics): the SDC's clock, every data input
at activity 0.2 (set_power_activity -input -activity 0.2: transitions per clock period).
Sign-off: Magic drc(full) and the kit's two KLayout decks (sky130A_mr.drc; sky130A.lydrc with its front-end
group on) on the merged GDS; Magic extraction + netgen LVS.

| netlist | util % | tt setup / hold slack | ss setup / hold slack | tt power mW | DRC Magic / sky130A_mr.drc / sky130A.lydrc | LVS |
|---|---|---|---|---|---|---|
| utfa | 65 | 12.4708 / 0.3797 | 6.8565 / 1.0964 | 0.5524 | 0 / 0 / 0 | match |
| utfa | 80 | 12.4084 / 0.3883 | 6.7279 / 1.1056 | 0.5684 | 0 / 0 / 0 | match |
| kit | 65 | 11.811 / 0.3588 | 2.6044 / 1.0805 | 0.4544 | 0 / 0 / 0 | match |
| kit | 80 | 11.8415 / 0.3562 | 2.6652 / 1.0754 | 0.4641 | 0 / 0 / 0 | match |

## Bench: highest clean utilisation (make bench)

Routes at 80 % and up in steps of 2 (route.tcl -sweep 1, seed 42, the same flow) until
the first that does not route clean (clean: zero final DRT violations and zero pin-access failures).
From the committed record reports/block_sweep.rec.

| netlist | highest clean util % | core um2 there | placed util there | first failing util % | why |
|---|---|---|---|---|---|
| utfa | 90 | 3363.2256 | 0.903 | 92 | stopped before detailed routing ended: [ERROR DPL-0036] Detailed placement failed. (2 instances without a legal place) (global placement utilisation 97.440 %) |
| kit | 90 | 2890.272 | 0.908 | 92 | stopped before detailed routing ended: [ERROR DPL-0036] Detailed placement failed. (3 instances without a legal place) (global placement utilisation 96.477 %) |

Smallest clean core, Utfa / kit: 1.164
