# Unmet figures

One row per figure the library does not meet yet and per requirement item not built yet. CI prints this file; no release is cut while it holds a row.
A cell target's row starts with the cell and the figure (`CELL area`, `CELL worst delay ->OUT`, `CELL total energy (driver included)`, `CELL pdp`):
`flow/unmet.tcl` checks that exactly the cell targets missed in `reports/compare.md` and the LEFs have one.
A bench figure's row starts with the figure of its row in `reports/bench.md` (`CELL tt Liberty CPU`, `CI time`): `flow/unmet.tcl` checks that exactly the ones not met there have one.
A requirement item's row starts with the item's id from `spec/requirement_items.tcl` (every cell, view and make target the
requirements name) and says "not built yet": `flow/unmet.tcl` checks that exactly the items not built have one.

| figure | target | reached | issue |
|---|---|---|---|
| utfa_fa_mirror_1 area | 7 sites (the goal; issue 13's limit is 8 sites, 3.68 x 5.44 = 20.02 um2, the kit fa_1's area) | 10 sites (25.02 um2, the LEF's width, `make lef-update`; 1.25 x fa_1, reports/compare.md, `make verify-update`). A 7/7 row split in 8 sites (seven gates a row at the 0.43 um contacted pitch leave 0.15 um) needs each row's devices as one diffusion strip, and every such split shares a diffusion node between the rows (Z, n and p) and puts COUTB's gates in the row without its drains. Issue 13's attempt enumerated every pair of row orders of the 1-shared-node split and routed the best-scored of them on a grid model of the template (two li1 tracks a row gap and two in the channel, met1 inside the rows, poly in the channel) with a negotiated-congestion search: without the pin rule some orders routed; with every pin on li1 given two free met1 tracks, none did (the best left Z crossing COUTB in the channel), so no 8-site layout was drawn. That search was a script of its own, not kept in the tree: no command here repeats it, so none of its counts is given. The kit fa_1 meets its area with its A and B pins on met1, which the spec's li1 pins rule out | 13 |
| utfa_fa_mirror_1 tt Liberty CPU (`make bench`) | <= 60 s CPU for one cell and one corner | 64.9 s CPU (reports/bench.md, `make bench`; 228 s in a `make bench` run before the decks changed; 73.5 s in the `make bench` run before this one, the same decks: this machine's CPU figures move by up to a quarter from run to run): 12 input/side-state stimuli x 49 table points, one transient each from its operating point, every input through a kit buf_8 driver; the steps follow the waveforms (trtol 1, reltol 2e-5) and the models are the standard-cell FETs alone; what is left is the time steps of the edges themselves | 5, 6, 12 |
| utfa_fa_hyba_1 area | 5 sites (0.65 x the kit fa_1's 8) | 12 sites (30.03 um2, the LEF's width, `make lef-update`; 1.5 x fa_1, reports/compare.md, `make verify-update`): 12 nMOS (four of them lvt, which want 0.415 um to ordinary gates on a strip) and li1-only wiring; to abut kit rows on the outer VGND rails no gate contact fits under row X's n band (0.19 to n diffusion, 0.17 to the rail's li1 strap, the band held 0.34 under the nwell), so three gates are contacted above it on li1 stripes that widen the logic row by 0.6 um and the HB inverter moved to row Y | 6 |
| utfa_fa_hyba_1 pdp | <= 0.7 x the kit fa_1's (total energy with the driver's x worst delay) | 1.242 x at tt, 2.917 x at ss (reports/compare.md, `make verify-update`): the lvt pass nodes come up to only 0.85 V by the settle time at ss (-40 C, 1.6 V; reports/swing.md, `make swing-update`), where the skewed restoring inverters switch slowly (worst delay 3.23 x fa_1's, to COUT); energy 1.13 x (1.16 at ss; four inverters and the XOR front end) | 6 |
| utfa_fa_hybb_1 tt Liberty CPU (`make bench`) | <= 60 s CPU for one cell and one corner | 63.6 s CPU (reports/bench.md, `make bench`; 198 s in a `make bench` run before the decks changed; 57.9 and 75.8 s in the two `make bench` runs before this one, the same decks): the same 12 stimuli x 49 points through kit drivers | 6, 12 |
| utfa_fa_hybb_1 total energy (driver included) | <= 0.7 x the kit fa_1's | 1.209 x at tt, 1.236 x at ss (reports/compare.md, `make verify-update`): the full-swing pass network lets each input charge sources and drains (driver energy with A's 9.2 fF pin, the same report), and three restoring inverters add their own; the 13-site layout's wiring (the LEF's width, `make lef-update`) adds the rest | 6 |
| utfa_cmp42_1 tt Liberty CPU (`make bench`) | <= 300 s CPU for one cell and one corner (issue 12) | 630.7 s CPU (reports/bench.md, `make bench`; 2141 s in a `make bench` run before the decks changed): the worst-side-state method screens the 80 stimuli at the datasheet point, then tabulates the 35 picked ones x 49 points (80 + 1715 = 1795 transients, counted in the decks `make char` writes) through five kit drivers; the cell has twice the full adder's devices | 7, 12 |
| utfa_cmp42_1 area | 14 sites (36.0 um2: 0.9 x two kit fa_1; issue 13's limit is 16) | 20 sites (9.2 x 5.44 = 50.05 um2, the LEF's width, `make lef-update`; 1.25 x two fa_1, reports/compare.md, `make verify-update`): two 10-site mirror full-adder stages side by side, S1 on a li1 bridge at the junction; the mirror stage itself missed its 8 sites (row above), and a compressor that shares devices between the stages (XOR-based 4:2) was not drawn | 7, 13 |
| utfa_fa_mirror_2 | x2 drive of utfa_fa_mirror_1 (requirement 4) | not built yet | 12 |
| utfa_fa_mirror_4 | x4 drive of utfa_fa_mirror_1 (requirement 4) | not built yet | 12 |
| utfa_fa_hyba_2 | x2 drive of utfa_fa_hyba_1 (requirement 4) | not built yet | 12 |
| utfa_fa_hyba_4 | x4 drive of utfa_fa_hyba_1 (requirement 4) | not built yet | 12 |
| utfa_fa_hybb_2 | x2 drive of utfa_fa_hybb_1 (requirement 4) | not built yet | 12 |
| utfa_fa_hybb_4 | x4 drive of utfa_fa_hybb_1 (requirement 4) | not built yet | 12 |
| utfa_ha_2 | x2 drive of utfa_ha_1 (requirement 4) | not built yet | 12 |
| utfa_ha_4 | x4 drive of utfa_ha_1 (requirement 4) | not built yet | 12 |
| utfa_cmp42_2 | x2 drive of utfa_cmp42_1 (requirement 4) | not built yet | 12 |
| utfa_cmp42_4 | x4 drive of utfa_cmp42_1 (requirement 4) | not built yet | 12 |
| utfa_fa_mirror_con_1 | mirror adder with inverted carry output (CON), for alternating-polarity ripple chains (requirement 4) | not built yet | 12 |
| utfa_fa_mirror_sn_1 | mirror adder with inverted sum output (SN), for alternating-polarity ripple chains (requirement 4) | not built yet | 12 |
| utfa_maj3_1 | 3-input majority cell (requirement 4) | not built yet | 12 |
| utfa_xor3_1 | 3-input XOR cell (requirement 4) | not built yet | 12 |
| utfa_fa_shannon8_1 | raw 8T modified-Shannon adder, unbuffered reduced-swing study cell (requirement 4) | not built yet | 12 |
| utfa_fa_shannon8_1_swing | the study cell's swing stated at each spec corner (tt, ss, ff) in its function file (requirement 4; acceptance: the study cell meets it) | not built yet | 12 |
| ff_liberty | Liberty at the spec's ff corner (ff_n40C_1v95): ff in the Makefile's CORNERS (today tt ss) and lib/utfa__ff_n40C_1v95.lib (requirement 5) | not built yet | 12 |
| utfa_fa_ama1_1 | approximate mirror adder 1, with Verilog of its own approximate truth table (requirement 6) | not built yet | 12 |
| utfa_fa_ama2_1 | approximate mirror adder 2, with Verilog of its own approximate truth table (requirement 6) | not built yet | 12 |
| utfa_fa_ama3_1 | approximate mirror adder 3, with Verilog of its own approximate truth table (requirement 6) | not built yet | 12 |
| utfa_fa_ama4_1 | approximate mirror adder 4, with Verilog of its own approximate truth table (requirement 6) | not built yet | 12 |
| utfa_fa_9t_1 | 9T adder with body tied to the rails (requirement 6) | not built yet | 12 |
| utfa_cnt53_1 | 5:3 counter (requirement 6) | not built yet | 12 |
| vsweep | `make vsweep`: voltage sweep at 1.8, 1.6 and 1.4 V tabulating the power-delay product in reports/vsweep.md (requirement 6) | not built yet | 12 |
| ci_order | CI in stages: `make ci-central` (central cells and the routed block), then `make ci-sequential` (sequential cells with their Liberty arcs), then `make ci-rest`; .ci/run runs `make test` as one step today (acceptance, CI) | not built yet | 12 |
