# Swing

Written by flow/swingreport.tcl from the extracted logic check (flow/simulate.tcl), every spec corner.
Pass nodes are the schematic's nets that feed a gate, are not driven by a complementary pair on the rails,
and reach an input or a driven signal through a device. Per input state: the DC level (V), then the worst
level reached by the settle time over every transition into that state (the lowest where the node is
high, the highest where low), and the DC supply current (VPWR + VPB, nA: an inverter held on a degraded
level shows here, and in the Liberty's per-state leakage). Settle times are from the start of the input ramp.

## utfa_ha_1

Pass nodes: none (every gate is driven by a complementary stage).

| corner | VDD (V) | settle limit (ns) | worst output settle (ns) | worst supply settle (ns) | COUT low 1 / high 0 (V) | SUM low 1 / high 0 (V) |
|---|---|---|---|---|---|---|
| tt | 1.80 | 2.0 | 0.489 | 0.673 | 1.800 / 0.000 | 1.800 / 0.000 |
| ss | 1.60 | 4.0 | 0.744 | 0.969 | 1.600 / 0.000 | 1.600 / 0.000 |
| ff | 1.95 | 2.0 | 0.423 | 0.587 | 1.950 / 0.000 | 1.950 / 0.000 |

utfa_ha_1 at tt, DC / by the settle time (V):

| A B | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 | 0.000 / 0.000 | 0.000 / 0.000 | 0.003 |
| 0 1 | 0.000 / 0.000 | 1.800 / 1.800 | 0.005 |
| 1 0 | 0.000 / 0.000 | 1.800 / 1.800 | 0.003 |
| 1 1 | 1.800 / 1.800 | 0.000 / 0.000 | 0.005 |

utfa_ha_1 at ss, DC / by the settle time (V):

| A B | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 | 0.000 / 0.000 | 0.000 / 0.000 | 0.001 |
| 0 1 | 0.000 / 0.000 | 1.600 / 1.600 | 0.001 |
| 1 0 | 0.000 / 0.000 | 1.600 / 1.600 | 0.001 |
| 1 1 | 1.600 / 1.600 | 0.000 / 0.000 | 0.001 |

utfa_ha_1 at ff, DC / by the settle time (V):

| A B | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 | 0.000 / 0.000 | 0.000 / 0.000 | 0.010 |
| 0 1 | 0.000 / 0.000 | 1.950 / 1.950 | 0.015 |
| 1 0 | 0.000 / 0.000 | 1.950 / 1.950 | 0.010 |
| 1 1 | 1.950 / 1.950 | 0.000 / 0.000 | 0.015 |

## utfa_fa_mirror_1

Pass nodes: none (every gate is driven by a complementary stage).

| corner | VDD (V) | settle limit (ns) | worst output settle (ns) | worst supply settle (ns) | COUT low 1 / high 0 (V) | SUM low 1 / high 0 (V) |
|---|---|---|---|---|---|---|
| tt | 1.80 | 2.0 | 0.746 | 0.981 | 1.800 / 0.000 | 1.800 / 0.000 |
| ss | 1.60 | 4.0 | 1.356 | 1.643 | 1.600 / 0.000 | 1.600 / 0.000 |
| ff | 1.95 | 2.0 | 0.575 | 0.780 | 1.950 / 0.000 | 1.950 / 0.000 |

utfa_fa_mirror_1 at tt, DC / by the settle time (V):

| A B CIN | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 0 | 0.000 / -0.000 | 0.000 / 0.000 | 0.003 |
| 0 0 1 | 0.000 / 0.000 | 1.800 / 1.800 | 0.003 |
| 0 1 0 | 0.000 / 0.000 | 1.800 / 1.800 | 0.003 |
| 0 1 1 | 1.800 / 1.800 | 0.000 / 0.000 | 0.004 |
| 1 0 0 | 0.000 / 0.000 | 1.800 / 1.800 | 0.005 |
| 1 0 1 | 1.800 / 1.800 | 0.000 / 0.000 | 0.003 |
| 1 1 0 | 1.800 / 1.800 | 0.000 / 0.000 | 0.003 |
| 1 1 1 | 1.800 / 1.800 | 1.800 / 1.800 | 0.005 |

utfa_fa_mirror_1 at ss, DC / by the settle time (V):

| A B CIN | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 0 | 0.000 / -0.000 | 0.000 / 0.000 | 0.001 |
| 0 0 1 | 0.000 / 0.000 | 1.600 / 1.600 | 0.001 |
| 0 1 0 | 0.000 / 0.000 | 1.600 / 1.600 | 0.001 |
| 0 1 1 | 1.600 / 1.600 | 0.000 / 0.000 | 0.001 |
| 1 0 0 | 0.000 / 0.000 | 1.600 / 1.600 | 0.001 |
| 1 0 1 | 1.600 / 1.600 | 0.000 / 0.000 | 0.001 |
| 1 1 0 | 1.600 / 1.600 | 0.000 / 0.000 | 0.001 |
| 1 1 1 | 1.600 / 1.600 | 1.600 / 1.600 | 0.001 |

utfa_fa_mirror_1 at ff, DC / by the settle time (V):

| A B CIN | COUT | SUM | supply DC (nA) |
|---|---|---|---|
| 0 0 0 | 0.000 / -0.000 | 0.000 / 0.000 | 0.009 |
| 0 0 1 | 0.000 / 0.000 | 1.950 / 1.950 | 0.008 |
| 0 1 0 | 0.000 / 0.000 | 1.950 / 1.950 | 0.009 |
| 0 1 1 | 1.950 / 1.950 | 0.000 / 0.000 | 0.011 |
| 1 0 0 | 0.000 / 0.000 | 1.950 / 1.950 | 0.012 |
| 1 0 1 | 1.950 / 1.950 | 0.000 / 0.000 | 0.008 |
| 1 1 0 | 1.950 / 1.950 | 0.000 / 0.000 | 0.008 |
| 1 1 1 | 1.950 / 1.950 | 1.950 / 1.950 | 0.011 |
