# Trim logic: no reset at time zero in d_cosim

Cause: act18 starts low, but Verilator sees no falling edge at time zero, so the asynchronous reset never took
hold and the codes started at 0. Fix: Verilator's --x-initial-edge (Makefile, target cosim), under which an input
that starts low is a falling edge, as a reset level is in silicon.
