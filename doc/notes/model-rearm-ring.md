# Model: a second turn-on in the same half cycle

Cause: the comparator re-armed as soon as AC_x fell below VOUT after a turn-off. When the body diode stops carrying
the coil's current, AC_x rings with cac and the coil (~350 MHz) back across VOUT, so the switch turned on again
into reverse current and both switches were on together (up to 350 mA of shoot-through at the current limit; eff
case, 3.8 V, 14 MHz, 20 mA, tt, at the trim's start from code 15).
Fix: the model re-arms once AC_x falls below half of VOUT, as the comparator's lock does (it lets go at ~1.5 V).
