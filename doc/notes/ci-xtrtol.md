# CI time: loosening the time-step control with XSPICE present lost the reverse current

Cause: with XSPICE devices in the netlist (the trim logic's d_cosim and its bridges) ngspice lowers trtol from 7 to 1
("Reducing trtol to 1 for xspice 'A' devices"), which costs about three times the time points of a plain deck. Its
override `.option xtrtol=7` ran the first 0.4 us of the eff bench (tt, 3.8 V, 14 MHz, 20 mA) in 12.5 s instead of
31.7 s, but the reverse current after each late turn-off came out at -2 mA instead of -23 mA; xtrtol=3 (21.1 s) gave
-19 to -25 mA. A reference run at reltol 1e-3 (52 s) gave -23 mA, as the sign-off's settings (reltol 3e-3, trtol 1) do.
Fix: none taken; the sign-off keeps trtol at 1. CPU is saved by the device count, the presets and the windows.
