# Model: every early turn-off read as late, codes held at 15

Cause: pol was a single sample of AC_x > VOUT 3 ns after turn-off. After an early turn-off the body diode carries the
coil's current, but the coil is small (20 nH) and the diode's extra volt across it stops ~90 mA within ~2 ns; by
3 ns AC_x had rung below VOUT, so the logic saw a late turn-off and kept both codes at 15 (eff case, 3.8 V, 14 MHz,
20 mA, tt).
Fix: pol is a latch as in the transistor comparator: late while the switch is on, set early if AC_x rises above VOUT
at any time inside the 3 ns window after turn-off, and passed to the logic at the window's end.
