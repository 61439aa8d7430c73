# Utfa — double-height adder cells for SKY130

Utfa is a standard-cell library of adder cells on a double-height template (5.44 um: two
2.72 um rows, site `utfa_dh` 0.46 um wide; met1 rails 0.48 um with VGND on both outer edges
and VPWR at mid-height). The cells abut `sky130_fd_sc_hd` rows and tap cells, keep their pins
on li1 where at least two on-grid met1 tracks reach each one, and carry `areaid.standardc`.
They are meant for dense carry-save blocks (MAC trees) placed with
`initialize_floorplan -additional_sites utfa_dh`.

## On a fresh machine

Main job — build every cell from source, sign it off, characterize it, route the block and
write the reports:

    make -j"$(nproc)"

Tests — every gate and its planted faults (ends with `N passed, M failed`):

    make -j"$(nproc)" test

`make` is four stages (the `Makefile`'s phony targets): `cells` (paint, LVS, device count, logic
check, LEF, pin access, DRC, XOR), then `char` (Liberty), `verify` (independent bench, comparison
with the kit, datasheets) and `block` (the routed block and its sign-off), which need only the
cells and run side by side. A recipe that fails leaves no target it wrote (`.DELETE_ON_ERROR` in the
`Makefile`; `tests/test_runner.tcl` fails an LVS in a project copy to show it), so the next `make`
runs it again rather than passing on a failed run's output; the reports a gate keeps for reading
(`drc.rpt` beside the `drc.ok` stamp, netgen's `lvs.out`) are no targets and stay.

`bash .ci/run` installs what is missing (Debian: tcl, tcllib, make, time, bc; PyPI: klayout for
`$PYTHON_EXE`), checks the machine's tools (Magic, netgen, ngspice, KLayout, OpenROAD,
OpenSTA, Yosys, Icarus Verilog) and `$PDK_ROOT/sky130A`, prints `UNMET.md`, then runs
`.ci/stages`: `make -j cells`, then `make -j char`, `make -j verify` and `make -j block` side by
side, then the test command above, and prints at its end the wall and CPU seconds of each stage
and the closing line once more (a stage of make that failed counts as a failure there).
`reports/bench.md` (`make bench`) holds the measured figures: on this machine's 8 cores the CI took
788 s wall and 5387 s CPU (cells 90 s wall / 471 s CPU, then char 467 / 1824, verify 528 / 1523
and block 507 / 518 side by side, then the tests 171 / 1052), against 15 min wall and 90 min CPU;
the CPU total bounds the wall time on a machine with fewer cores: on 2 cores at least 5387 / 2 s,
45 min, within the spec's `ci_minutes` of 60 by CPU alone. The margin on the CPU is thin: the
`make bench` run before it, on the same decks, measured 5121 s (one test failing there), and a
cell's tt Liberty moved between 58 and 76 s of CPU over three `make bench` runs of the same decks. Every package named in the requirements was served; none
was replaced.

## Layout of the repository

| where | what |
|---|---|
| `spec/utfa_spec.tcl` | the customer's figures, copied by `make spec` from `../shared/spec/`; every script reads its numbers from it |
| `tech/utfa_draw.tcl` | drawing primitives (rails, wells, transistor strips, contacts, pins, boundary, and the mirror full-adder stage that two cells repeat) for the Magic Tcl cell scripts; `utfa::chain` lays out devices sharing diffusion from an ordered list of nets and gates (open series nodes close up, a wider output device keeps the source/drain and poly rules), `utfa::fold` gives the list of a folded output device (tests/test_draw.tcl) |
| `tech/utfa_dh.lef` | the `SITE utfa_dh` LEF |
| `cells/CELL/` | a cell's sources: `CELL.tcl` (Magic painting script), `CELL.cdl` (schematic written apart from the layout), `CELL.v` (Verilog model with specify), `CELL.func.tcl` (function, kit counterparts `compare`, figure `targets`), `CELL.faults.tcl` (planted-fault sites the tests damage; optional `input_swap`, two inputs not symmetric in the function whose pin labels a damaged copy exchanges); generated and committed: `CELL.lef`, `CELL.datasheet.md` |
| `lib/` | Liberty per corner, from the project's own ngspice runs |
| `flow/` | one Tcl script per job, each runnable on its own with a cell name, e.g. `tclsh flow/lvs.tcl utfa_ha_1`; the characterizer that writes the Liberty is `flow/characterize.tcl`, `flow/ngspice.tcl`, `flow/liberty.tcl` |
| `verify/` | the independent bench that checks the Liberty, the datasheets and writes `reports/compare.md`: its own decks, measurements and Liberty reader, sharing no code with the characterizer (of `flow/` it uses only `common.tcl`; `tests/test_separation.tcl` holds it to that) |
| `blocks/` | the block of spec `block name`, `blocks/utfa_mac8/`: its generator `gen.tcl` (which cell goes where, and why) writes the Utfa netlist, which places every cell of the list, and the same netlist on kit cells; the behavioural model and test bench |
| `mk/` | the Makefile's rules, one file per area |
| `tests/` | `tests/run.tcl` runs every `tests/test_*.tcl` side by side (a file with a line `# shard: cell` once per cell, `test_cells` in `tests/lib.tcl`; one with `# shard: N` as N processes that deal its tests among them, `test_mine`) and prints each run's seconds; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `reports/` | short text tables: block routing, comparison with the kit, pin access per pin, swing of pass nodes and outputs |
| `UNMET.md` | the one list of figures not met yet and of requirement items not built yet: `spec/requirement_items.tcl` lists every cell, make target, corner and CI stage the requirements name, and `flow/unmet.tcl` holds `UNMET.md` to one "not built yet" row per item not built and none per item built (a cell: in the cell list with its folder; a make target: `make -n` runs and its file exists; the ff corner: in `CORNERS`, its Liberty in `lib/`; CI: `.ci/run` runs its stages in order) |
| `build/` | everything generated (GDS, extraction, Liberty runs, routed blocks); never committed |

## The cell list

The `CELLS += CELL` lines of the `Makefile`, one cell a line, are the one list of cells: every
make rule and test loops over it (Tcl reads it with `utfa_cells` in `flow/common.tcl`) and test
names carry the cell, e.g. `test_cells/lvs_matches/utfa_ha_1`. Adding a cell is its folder
`cells/CELL/` plus one line there; no rule or test names a cell. Checks of a gate's own limits
(planted rule-limit shapes, bad options) run once, on the first cell of the list. A new cell's
committed views come from `make -k` and then the refresh targets of "After changing a cell".

## The flow of one cell

1. `flow/paint.tcl CELL` — Magic runs `cells/CELL/CELL.tcl` and writes `build/cells/CELL/CELL.{mag,gds}`.
2. `flow/lvs.tcl CELL` — Magic extraction of the GDS that ships (`flow/extract.tcl`: a fresh Magic
   reads `build/cells/CELL/CELL.gds` back and extracts it, with `extract path` and `extract do local`:
   nothing is written under `$PDK_ROOT`) and netgen against the CDL (the schematic written apart from
   the layout); the same extraction writes `CELL.pex.spice` with parasitics, which the logic check and the Liberty simulate. A `.mag` can
   connect through shapes Magic writes no GDS for (a contact drawn 0.165 um wide, below licon.1, has
   no cut in the GDS), so the `.mag` itself is never extracted: `-mag PATH` (the tests' damaged
   copies) is first written to a GDS by Magic and read back; `-gds PATH` takes a GDS. Extraction
   first deletes the previous netlists and `.ext` files, and fails with its reason (deleting them
   again) on a Magic that exits non-zero, an input Magic cannot read, a script that stops early or a
   netlist without the cell's devices; LVS then reports FAIL with that reason. Pass is netgen's last
   `Final result` being `Circuits match uniquely.`, no property errors, empty bad nets and elements in
   its JSON, no signal labelled twice or on unconnected pieces in the cell read back from the GDS,
   and the ports of the CDL's `.subckt CELL` line (`+` continuations joined) in the order of the
   extraction's, which Magic writes in the order of the port indices the painting script gives
   (netgen matches the top cell's pins by name and would pass two ports exchanged in that line); a
   netlist with no `.subckt CELL` line and a report cut before its final result fail. A FAIL lists
   netgen's property errors (device pair, property, both values, its delta and cutoff) and each pin
   it matched to a pin of another name. After a unique match the same netgen session asks `matching
   node` for each layout net: a net a label names must match the schematic net of that name (Magic's
   own `#` names are exempt; every match is listed in `lvs.nets`). `flow/contacts.py` reads the GDS:
   each diffusion contact column must hold as many cuts as fit where its diffusion and li1 overlap,
   by the kit Magic tech file's licon and li1 rules (`contacts.rpt` lists every column); a lost cut
   fails LVS with that reason.
   `flow/devcount.tcl CELL` counts the transistors of the CDL and of the extraction against the
   spec's `device_counts` where it names the cell, else the function's `devices`. For a cell the
   spec names, the restoring inverters are found from each output back (a complementary pair on
   the rails, of the spec's pull-down and pull-up types; one or two per output) and the rest, the
   core, is counted exactly.
3. `flow/simulate.tcl CELL` — one ngspice session per spec corner runs every input state and every
   single-input transition on the extracted cell; Icarus runs the Verilog model on the same vectors.
   Settling is part of the check: by the spec's `logic_settle_ns` after each input ramp starts,
   every output is past its 90 % / 10 % level for good and the supply current (VPWR + VPB) is below
   `logic_settle_supply_ua` for good. The same run writes the swing data: the DC level of every
   pass-transistor node (nets that feed a gate, are not driven by a complementary pair and reach
   an input or driven signal through a device) and output per input state, and the worst level
   by the settle time; `reports/swing.md` gathers it and `verify/swing.tcl` checks it independently.
4. Template, DRC in context (Magic `drc(full)` and the kit's two KLayout decks, on the lone cell
   (the decks only) and on the cell between kit taps, in a 2x2 abutment array, beside unflipped
   copies of itself (right edge to left, left to left), between kit inv_1 cells, and under and over
   kit rows that share its outer VGND rails), XOR against every kit cell, LEF and pin access (each
   pin cut to one met1 track's via must fail, to two must pass), Liberty, independent bench,
   datasheet: see `mk/*.mk`. The decks (`flow/kdeck.tcl`, run by `flow/kdrc.tcl`): `sky130A_mr.drc`
   with its switches feol, beol and offgrid, and `sky130A.lydrc`, which alone codes npc.4 (npc to
   gate 0.09 um) and poly.7 (source/drain length 0.25 um) in its front-end group, switched off in
   the file as shipped (`FEOL = false`): make copies it to `build/klayout/sky130A_feol.lydrc` with
   that one line set true (nothing is written under `$PDK_ROOT`), and the gate runs the copy only
   while it equals the kit's file but for that line. A deck's run counts only if its report is
   whole, names the layout's top cell and lists the categories of every rule group (npc.4 and
   poly.7 exist only when the front-end group ran). The copy takes 3.9-4.6 s of CPU per layout
   here (one core, although the file asks for `threads(4)`): 25-27 s per cell, its six layouts
   (GNU time on each `klayout -b -r build/klayout/sky130A_feol.lydrc -rd input=GDS -rd report=DB`
   that `tclsh flow/kdrc.tcl CELL` runs, every cell of the list).
5. Beside the kit: the independent bench runs on each kit cell of the function file's `compare`
   entry (kit pin -> cell pin; a kit cell with fewer outputs, such as maj3_1 for COUT, is compared on
   those), Magic-extracted from the kit GDS. An entry may instead name a composite of kit cells,
   `cells/CELL/NAME.sp`: a subckt with the cell's pins built from X-instances of kit cells (in the
   kit netlist's pin order), which `flow/kit_composite.tcl` puts on the kit cells' extractions
   (e.g. two fa_1 wired as a 4:2 compressor); its area is theirs summed. `reports/compare.md`
   tabulates both and their ratios (energy with and without the driver's energy, the mean energy
   per input transition where both are compared on all outputs, PDP, input capacitance), and sums
   up every kit cell that two or more cells are compared with. The function file's `targets`
   (sites; `delay` / `energy` (driver included) / `pdp` ratio limits to a kit counterpart; and
   `delay_to {OUT KIT KITOUT LIMIT}`, the cell's worst delay to OUT over kit cell KIT's worst delay
   to KITOUT, each from its own bench column of the report) are judged by `flow/unmet.tcl` against
   that report, each ratio by its largest over the CI corners: `UNMET.md` must list exactly the
   targets not met (`tests/test_unmet.tcl` plants targets in project copies, the gate's `-project`).

`make bench` writes `reports/bench.md` (`flow/benchreport.tcl`): the CPU and wall seconds of the
tt driver calibration, of the tt Liberty of each cell from a clean characterization folder (target
the function file's `liberty_cpu_s`, else 60 s), and of each CI stage run by `.ci/stages` in a clean
copy of the tree (target 15 min wall and 90 min CPU in total), each with its command and the
machine's core count; a target not met is an `UNMET.md` row (`flow/unmet.tcl` holds the two to
each other). It also runs the block sweep (below).

## The block

The spec's `block` (`utfa_mac8`: acc <= acc + a*b, a and b 8-bit, acc 20-bit, synchronous reset)
is built from `blocks/utfa_mac8/` as two netlists, `utfa` (Utfa adders) and `kit` (the same netlist
with kit adders: a 4:2 compressor as two kit fa_1), each at every spec utilisation (65 %, 80 %),
in `build/block/NETLIST_UTIL/` (`mk/block.mk`; the block's name and folder come from the spec):

1. `tclsh blocks/utfa_mac8/gen.tcl` writes both netlists (committed; a test checks they are the
   generator's): a 4:2-compressor carry-save tree, a ripple and carry-select adder, kit partial
   products, flops and buffers. Its header says which cell goes where and why.
2. `flow/blocksim.tcl NETLIST` — Icarus runs the netlist beside `utfa_mac8_ref.v` on random
   vectors (spec seed) for 2,000 cycles; resets and accumulator wrap-arounds are counted and must
   both occur.
3. `flow/route.tcl NETLIST UTIL` — OpenROAD: a core of instance area / UTIL (rounded up to whole
   row pairs and sites), `utfa_dh` rows, taps (tapcell's columns, every other one per row,
   alternating, so each well keeps a tap every 2 x distance and a row pair sees no more: `or_taps`
   says why; Magic's LU.2/LU.3 check them), power grid, global placement, pins, global route,
   antenna repair, detailed route (spec seed), fill. Gate: zero final DRT violations, no pin-access
   failure, no antenna violation, and every Utfa instance on a VGND-bottom row pair
   (`flow/rowaudit.tcl`). detailed_route writes its violations per iteration; those after
   iteration 1 and, of them, those touching an adder's pin (`flow/drtpins.tcl`) are reported.
4. `flow/sta.tcl NETLIST UTIL` — OpenRCX per sign-off corner (spec `corner_rc`), OpenSTA setup and
   hold at tt and ss, limits, and the total power at tt (the SDC's clock, inputs at activity 0.2);
   a master without a Liberty cell fails. `flow/sdc.tcl check` holds the SDC and the corner-RC
   pairs to the spec.
5. `flow/blockgds.tcl`, `flow/blockdrc.tcl`, `flow/blocklvs.tcl` — the merged GDS (the block's own
   pins drawn on their metal, `flow/pinmetal.py`), Magic `drc(full)` and the kit's two KLayout decks
   (`sky130A_mr.drc` and the `sky130A.lydrc` copy with its front-end group on, as for a cell; the
   copy takes 45 s of CPU on the Utfa block at 80 % and 78 s on the kit block, the other deck 4.8
   and 4.9 s: GNU time on each klayout run of `tclsh flow/blockdrc.tcl NETLIST 80`), Magic extraction and
   netgen LVS against the routed netlist.

`flow/blockreport.tcl` writes `build/block/block.md` (`make block-update` commits it as
`reports/block.md`) and the wall seconds of each step in `build/block/times.md` (not committed: they
change run to run). CI routes the four blocks with DRC and LVS of each; with `make -j4` they run
side by side (2 threads a route).

The bench sweep (`make bench`, `flow/blocksweep.tcl NETLIST`): `route.tcl -sweep 1` at 80 % and up in
steps of 2, the same seed and flow, in `build/block/sweep/`, up to the first utilisation that does not
route clean (zero final DRT violations and zero pin-access failures); the highest clean one per
netlist, the first failing one and why are written to the committed `reports/block_sweep.rec`,
which the report includes.

## Liberty: how the cells are characterized

Every input is driven by an active driver, a kit cell, not an ideal source, so that delay,
transition, input capacitance and the driver's energy are those a block sees (pass-transistor
inputs reach sources and drains and draw current from their driver).

- Driver: per input, ideal ramp (0-100 % = index slew / 0.6) -> `sky130_fd_sc_hd__buf_8` (the
  smallest kit buffer near the least slew a kit cell can make into a ~2 fF pin) -> wire capacitance
  Cw to ground -> 0 V sense source -> cell pin. Only that `.subckt` is copied from the kit's spice
  netlist into the deck, its parallel fingers merged into `m=` instances (the same circuit in
  ngspice, half the CPU). The drivers have their own supply: the cell's energy stays its VPWR + VPB.
- Cw: `flow/driver.tcl CORNER` (one ngspice session per corner, `build/char/CORNER/driver.tcl`)
  sweeps Cw on a geometric grid per index slew, the driver's input ramp at that slew, into a 2 fF
  reference pin, and interpolates the Cw at which the pin's 20-80 % slew (mean of rise and fall)
  equals the index slew; Cw = 0 where even Cw = 0 is slower (the fast end: 12-13 ps at tt, 19-20 ps
  at ss). The kit buffers pull up 2.5-3.6x weaker than they pull down into a large load, so one Cw
  gives, at the 1.5 ns index, rise pin slews of 2.1 ns (tt) / 2.35 ns (ss) and fall pin slews of
  0.86 / 0.65 ns (these figures: the calibrations `make char` writes, `build/char/CORNER/driver.tcl`
  from `tclsh flow/driver.tcl CORNER`).
- Measured in each transient (per input and side state, index slew and load; per cell and corner
  the stimuli are dealt round-robin to ngspice sessions run side by side, one thread each, one
  session per three stimuli, a split fixed by the cell so that the Liberty is the same on any
  machine): per input edge the real 20-80 % slew at the pin, delays from the pin's 50 %
  crossing, output transitions, the cell's supply energy, and the pin charge through the sense
  source.
- The decks (`flow/ngspice.tcl`): the models are the kit's combined library cut down to the
  standard-cell FETs (`build/char/models/SECTION.lib`: its parameter files as they are, of
  `models_fet.spice` only the `.subckt` blocks of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
  pfet_01v8_hvt; the same model text, read in 0.04 s of CPU instead of 3.8 s a session: GNU time
  on `ngspice -b` of one nfet's operating point with `.include build/char/models/tt.lib` and with
  the kit's `.lib .../combined/sky130.lib.spice tt`, whose drain currents agree to every printed digit).
  The time step follows the waveforms (`trtol=1 reltol=2e-5 bypass=1`) below a maximum of a
  fiftieth of the transient. It replaced a maximum step set from the load, which was the less
  accurate on a fast input edge's pin charge and slew beside a large load; the two were compared
  once, on utfa_fa_mirror_1 at tt, against a reference with a sixteenth of the old fixed steps, by a
  script that is not in the tree, so no figure of that comparison is given here. Every session is held to having
  finished: a run that exits non-zero, prints "Timestep too small" or "simulation(s) aborted",
  or has a transient whose last time point ("T stop end" lines) falls short of its stop time,
  fails (the logic check and the bench have checks of their own; `tests/test_runs.tcl` plants a
  deck that aborts into each).
- Tables: the index stays the spec's `slew_index`, read as the slew at the pin. For each timing
  group, load and edge, the 7 measured (pin slew, value) pairs give the value at each index slew by
  piecewise-linear interpolation in the measured pin slew (pairs within 10 % in pin slew merged;
  end segments extended beyond the measured range: expected at the fast end, where no kit driver
  makes 10 ps, and for falling inputs at 1.5 ns). Input capacitance = |pin charge| / VDD at the
  datasheet slew and load, the largest over side states.
- Loads and windows: the outputs an edge switches carry the point's load, the others the datasheet
  load (a pass-transistor cell can glitch them, and that energy is the arc's). A cell whose logic
  check measured a slow settling (a degraded pass node) gets that time in its windows, counted from
  the pin's full settling (`settle_extra`, from `build/cells/CELL/swing.CORNER.tcl`, which every
  cell's logic check writes: characterization stops with the file's name where it is missing or garbled).
- Side states: by default every side state that sensitizes an arc is its own timing group with
  `when`, all tabulated (12 stimuli x 49 points for a full adder). A cell whose function file says
  `side_states worst` (a five-input cell has 80 stimuli) is characterized in two steps
  (`flow/worst.tcl`): one session first screens every stimulus at the datasheet point (and measures
  leakage); for each arc and sense it picks per output edge the state with the largest delay and
  the state with the largest transition, and per arc and output edge the state with the largest
  internal energy, each the largest within the regen tolerance (`liberty_regen_rel`, 0.5 ps for
  times: many states tie, a side input the arc cannot see changes nothing), sharing stimuli where
  it can (a greedy set cover); then only the picked stimuli are tabulated on the grid (35 of 80
  for the 4:2 compressor's extraction at tt: 80 screening transients and 35 x 49 = 1715 tabulated
  ones in the decks `make char` writes, `build/char/tt/utfa_cmp42_1.run/`). Its Liberty has one timing group per (input, output,
  sense) and one internal_power per (input, output), no `when`, each table with a comment naming
  its side state; input capacitance is the largest over every state at the screening point. The
  independent bench confirms it: for such a group a row `worst state cell_rise|cell_fall ...`
  names the bench's slowest state and fails if any state is slower than the table by more than
  the delay tolerance, and the re-simulated arc is run in the slowest state of each output edge
  and, for a worst-state transition table, in the largest-transition state.
- The bench (`verify/bench.tcl`) runs each stimulus as its own transient from the operating point
  (one transient over all 80 stimuli of a former bench stopped ngspice 45 with "Timestep too small"), the
  transients dealt round-robin to sessions side by side, one per eight stimuli (`vsim::per_part`;
  its own runner, not the characterizer's), with a fixed 2 ps maximum step; the leakage instance
  has a session of its own, and the models are the kit's library cut down to the devices the deck
  names (`vsim::models`, its own code). A kit counterpart's bench depends only on the kit netlist,
  the pin map and the cell's function, so cells that agree on these share one run
  (`verify/kitruns.tcl`: the full adders' fa_1, maj3_1 and xor3_1).
- The char dict (`build/char/CORNER/CELL.char.tcl`) keeps the measured pin-slew range per index
  slew and input edge (`pin_slew_range`), the measured pin slew of every point, and per input edge
  the energy the driver supplies to the pin (`driver_energy`: VDD x the charge into the pin, 7x7 at
  the index slews; not in the Liberty). A worst-side-state cell's dict adds `side_states`, `power`
  (its internal_power tables per arc) and `screen` (every state's datasheet-point figures); each
  group names the state of each table in `from`.

## After changing a cell

The committed views are checked against regenerated ones, so refresh them with the change:

    make lef-update lib-update verilog swing-update verify-update block-update

(`lef-update`: `cells/CELL/CELL.lef` and `reports/pinaccess.md`, the met1 tracks that reach each pin; `lib-update`: `lib/*.lib`; `verilog`: the specify block of
`cells/CELL/CELL.v`; `swing-update`: `reports/swing.md`; `verify-update`: the datasheet and `reports/compare.md`; `block-update`:
`reports/block.md`.)
