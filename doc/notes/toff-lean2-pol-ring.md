# Turn-off comparator (lean, second pass): the polarity sample read the AC node's ring

Cause: with the coil kept on the AC node after turn-off (20 nH carrying its current at the trip), an early turn-off
rings the node above, then below VOUT within ~2 ns; the window qd & !drv stayed open ~4.6 ns and passed n1 through to
its end, so pol held the ring's phase at the window's end: "late" at codes 8 and 15 with +45 to +66 mA at turn-off.
Fix: pol is reset to "late" while on and can only be set to "early" (a stack on px gated by !n1, qn and a new qe)
inside a ~2 ns window: the ring's second half cannot undo the first decision. pol now agrees with the sign of the
coil current at turn-off in 6 of 6 cycles at tt, ss and ff. Bench: turn-off block deck, 14 MHz run with the coil model.
