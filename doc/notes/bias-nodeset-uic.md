# Bias: .nodeset became the start of a uic transient

Cause: ngspice applies .nodeset values as the starting state of a `uic` transient, so the 'zero state' of the
bias_start bench began at vn ~0.8 V and the bias always appeared to start, even with its start-up device open.
Fix: .ic to zero on the core nodes (vn, vp, su) beside the .nodeset that forces the operating point
(benches/bias_start.sp). The planted fault bias_startup_open now fails the row (start_us = 1000).
