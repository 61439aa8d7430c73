# Utfa requirement items: every cell, make target, corner and CI stage that the customer's
# requirements (../shared/spec/requirements.md) name, built or not: the cells (a cell's views of
# requirement 5 come with it, from its sources and the make rules that loop over the cell list),
# the study cell's stated swing, the block and the voltage sweep, the ff corner's Liberty and CI's
# order. The acceptance cases (planted faults, pin access, the rail check) are tests under tests/,
# not items. flow/unmet.tcl reads this file: UNMET.md holds exactly one row for each item not
# built yet (first column the item id, third column "not built yet") and none for an item that
# is built.
#
# One item a line, each line a Tcl list of four elements:
#   ID  SECTION  KIND  ARGS
# ID: the item (a cell item's id is its cell name); SECTION: the requirement it comes from, as
# requirements.md numbers and heads it; KIND and ARGS, and when the item is built:
#   cell   CELL                   CELL is in the Makefile's cell list (`CELLS += CELL`) and has its
#                                 folder cells/CELL/ (whose sources give every view of requirement 5:
#                                 CDL, painting script, LEF, Verilog with specify, Liberty, datasheet)
#   swing  CELL                   CELL is built and its function file's `swing` entry states a swing
#                                 for every corner of the spec (spec/utfa_spec.tcl `corners`)
#   target {TARGET FILE ...}      the dry run `make -n TARGET` in the project exits 0 and every FILE
#                                 (project-relative) exists
#   corner CORNER                 CORNER is in the Makefile's CORNERS and lib/utfa__LIBERTY.lib exists
#                                 (LIBERTY: the spec's `liberty` name of that corner)
#   ci     {STAGE ...}            the dry run `make -n STAGE` exits 0 for each STAGE, and .ci/run runs
#                                 make on each STAGE, the first such line of each in this order
# Blank lines and lines starting with # are not items.
#
# Names requirements.md does not give, chosen here: the x2/x4 drives follow the `_1` naming
# (utfa_ha_2, utfa_ha_4, ...); the inverted-output mirror variants utfa_fa_mirror_con_1 (COUT
# inverted) and utfa_fa_mirror_sn_1 (SUM inverted); the raw 8T modified-Shannon study cell
# utfa_fa_shannon8_1; the approximate mirror adders utfa_fa_ama1_1 .. utfa_fa_ama4_1 (each cell's
# Verilog and function file carry its own approximate truth table); the 9T adder utfa_fa_9t_1; the
# 5:3 counter utfa_cnt53_1 (the requirements say "5:3 counters": one item for the first of them);
# the voltage sweep's make target `vsweep` and its table reports/vsweep.md; CI's stages
# `ci-central` (central cells and the routed block), `ci-sequential` (sequential cells with their
# Liberty arcs) and `ci-rest` (every other cell).

# id                      section                                   kind    args
utfa_fa_mirror_1          {2 Central cells}                         cell    utfa_fa_mirror_1
utfa_fa_hyba_1            {2 Central cells}                         cell    utfa_fa_hyba_1
utfa_fa_hybb_1            {2 Central cells}                         cell    utfa_fa_hybb_1
utfa_ha_1                 {2 Central cells}                         cell    utfa_ha_1
utfa_cmp42_1              {2 Central cells}                         cell    utfa_cmp42_1

block                     {3 Block}                                 target  {block reports/block.md}

utfa_fa_mirror_2          {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_mirror_2
utfa_fa_mirror_4          {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_mirror_4
utfa_fa_hyba_2            {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_hyba_2
utfa_fa_hyba_4            {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_hyba_4
utfa_fa_hybb_2            {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_hybb_2
utfa_fa_hybb_4            {4 Remainder of the core: x2 and x4 drives} cell  utfa_fa_hybb_4
utfa_ha_2                 {4 Remainder of the core: x2 and x4 drives} cell  utfa_ha_2
utfa_ha_4                 {4 Remainder of the core: x2 and x4 drives} cell  utfa_ha_4
utfa_cmp42_2              {4 Remainder of the core: x2 and x4 drives} cell  utfa_cmp42_2
utfa_cmp42_4              {4 Remainder of the core: x2 and x4 drives} cell  utfa_cmp42_4
utfa_fa_mirror_con_1      {4 Remainder of the core: inverted-output mirror variants} cell utfa_fa_mirror_con_1
utfa_fa_mirror_sn_1       {4 Remainder of the core: inverted-output mirror variants} cell utfa_fa_mirror_sn_1
utfa_maj3_1               {4 Remainder of the core}                 cell    utfa_maj3_1
utfa_xor3_1               {4 Remainder of the core}                 cell    utfa_xor3_1
utfa_fa_shannon8_1        {4 Remainder of the core: raw 8T modified-Shannon study cell} cell utfa_fa_shannon8_1
utfa_fa_shannon8_1_swing  {4 Remainder of the core: study cell's swing stated at each corner} swing utfa_fa_shannon8_1

ff_liberty                {5 Per-corner Liberty (the spec's ff corner)} corner ff

utfa_fa_ama1_1            {6 Next release: approximate mirror adders} cell utfa_fa_ama1_1
utfa_fa_ama2_1            {6 Next release: approximate mirror adders} cell utfa_fa_ama2_1
utfa_fa_ama3_1            {6 Next release: approximate mirror adders} cell utfa_fa_ama3_1
utfa_fa_ama4_1            {6 Next release: approximate mirror adders} cell utfa_fa_ama4_1
utfa_fa_9t_1              {6 Next release: 9T adder, body tied to the rails} cell utfa_fa_9t_1
utfa_cnt53_1              {6 Next release: 5:3 counters}            cell    utfa_cnt53_1
vsweep                    {6 Next release: voltage sweep 1.8/1.6/1.4 V, power-delay product table} target {vsweep reports/vsweep.md}

ci_order                  {Acceptance: CI order}                    ci      {ci-central ci-sequential ci-rest}
