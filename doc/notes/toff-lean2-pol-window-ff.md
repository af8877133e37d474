# Turn-off comparator (lean, second pass): the polarity window closed too early at ff 105 C

Cause: the window's end qe came from an inverter on the blanking RC with a low trip (wn = 2 um, ~0.8 V at ff 105 C);
after the short on-time at code 15 the RC node had not fallen back to 0 (0.84 V at turn-off), so qe fell ~1.4 ns after
drv, before the comparator had answered the AC node's rise: code 15 (+63 mA at turn-off) read "late".
Fix: qe's inverter at wn = 1 um (trip ~1.2 V): the window lasts ~2 ns at every corner and the early turn-off sets pol
(6 of 6 cycles at tt, ss, ff). Bench: turn-off block deck, 14 MHz run with the coil model at ff 105 C.
