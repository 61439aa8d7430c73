# Bench

Measured by `make bench` (mk/liberty.mk) on a machine with 8 cores: CPU seconds are user +
system of every process the command waited for. Each tt Liberty runs alone, from a clean
characterization folder; the CI stages run in a clean copy of the tree (`.ci/stages`: cells, then
char, verify and block side by side, then the tests), so their wall times overlap. A target not
met has its row in UNMET.md.

| figure | command | cores | CPU s | wall s | target | verdict |
|---|---|---|---|---|---|---|
| tt driver calibration (once per corner) | `tclsh flow/driver.tcl tt` | 8 | 1.7 | 1.7 | - | - |
| utfa_ha_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_ha_1 -corner tt; tclsh flow/liberty.tcl tt utfa_ha_1` | 8 | 12.5 | 6.5 | <= 60 s CPU | met |
| utfa_fa_mirror_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_mirror_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_mirror_1` | 8 | 64.9 | 17.4 | <= 60 s CPU | NOT met |
| utfa_fa_hyba_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_hyba_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_hyba_1` | 8 | 59.9 | 17.2 | <= 60 s CPU | met |
| utfa_fa_hybb_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_fa_hybb_1 -corner tt; tclsh flow/liberty.tcl tt utfa_fa_hybb_1` | 8 | 63.6 | 17.3 | <= 60 s CPU | NOT met |
| utfa_cmp42_1 tt Liberty CPU | `tclsh flow/characterize.tcl utfa_cmp42_1 -corner tt; tclsh flow/liberty.tcl tt utfa_cmp42_1` | 8 | 630.7 | 112.6 | <= 300 s CPU | NOT met |
| CI stage cells | `make -j8 cells (exit 0)` | 8 | 470.8 | 90.0 | - | - |
| CI stage char | `make -j8 char (exit 0)` | 8 | 1823.8 | 467.2 | - | - |
| CI stage verify | `make -j8 verify (exit 0)` | 8 | 1522.6 | 528.0 | - | - |
| CI stage block | `make -j8 block (exit 0)` | 8 | 518.4 | 506.8 | - | - |
| CI stage tests | `make -j8 test (exit 0)` | 8 | 1051.6 | 170.5 | - | - |
| CI time | `bash .ci/stages` | 8 | 5387.1 | 788.0 | <= 900 s wall, <= 5400 s CPU, every stage passing | met |
