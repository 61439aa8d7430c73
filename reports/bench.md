# Bench

Measured by `make bench` (mk/liberty.mk) on a machine with 8 cores: CPU seconds are user +
system of every process the command waited for. Each tt Liberty runs alone, from a clean
characterization folder; the CI stages run in a clean copy of the tree (`.ci/stages`: cells, then
char, verify and block side by side, then the tests), so their wall times overlap. A target not
met has its row in UNMET.md.

| figure | command | cores | CPU s | wall s | target | verdict |
|---|---|---|---|---|---|---|
| tt driver calibration (once per corner) | `tclsh flow/driver.tcl tt` | 8 | 2.5 | 2.5 | - | - |
| utfa_ha_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_ha_1 -corner tt; tclsh flow/liberty.tcl tt utfa_ha_1` | 8 | 12.3 | 6.4 | <= 60 s CPU | met |
| utfa_fa_mirror_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_mirror_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_mirror_1` | 8 | 73.5 | 21.1 | <= 60 s CPU | NOT met |
| utfa_fa_hyba_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_hyba_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_hyba_1` | 8 | 75.9 | 22.0 | <= 60 s CPU | NOT met |
| utfa_fa_hybb_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_hybb_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_hybb_1` | 8 | 75.8 | 21.4 | <= 60 s CPU | NOT met |
| utfa_cmp42_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_cmp42_1 -corner tt; tclsh flow/liberty.tcl tt utfa_cmp42_1` | 8 | 577.3 | 102.4 | <= 300 s CPU | NOT met |
| CI stage cells | `make -j8 cells (exit 0)` | 8 | 458.6 | 78.2 | - | - |
| CI stage char | `make -j8 char (exit 0)` | 8 | 1622.6 | 428.0 | - | - |
| CI stage verify | `make -j8 verify (exit 0)` | 8 | 1488.1 | 503.1 | - | - |
| CI stage block | `make -j8 block (exit 0)` | 8 | 471.0 | 472.7 | - | - |
| CI stage tests | `make -j8 test (exit 2)` | 8 | 1080.2 | 197.1 | - | - |
| CI time | `bash .ci/stages` | 8 | 5120.5 | 779.0 | <= 900 s wall, <= 5400 s CPU, every stage passing | NOT met |
