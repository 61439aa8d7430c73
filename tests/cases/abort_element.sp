* Deliberate test damage (tests/test_runs.tcl), not a circuit of the library: planted inside a
* cell's .subckt, these two elements make every transient stop with "Timestep too small" 50 ps
* after it starts. From then on the source drives node abort_q to the side of 0.9 V opposite to
* its own voltage, an equation with no solution; before 50 ps (and in every operating point) it
* is 0 V, so the deck loads and its operating points converge.
Babort_q abort_q 0 V = time > 5e-11 ? (v(abort_q) > 0.9 ? 0 : 1.8) : 0
Rabort_q abort_q 0 1k
