# Turn-off driver (lean, second pass): a well-referenced low rail for the keeper latch broke the latch (R11 open)

Cause: to keep the pull-up's gate pg (and the latch) within ~3.5 V of the well w, the latch's NMOS sources were moved
to a rail wl = max(0, w - n Vsg) made by PMOS diodes from w, a sink and a capacitor. With the capacitor to w, wl rose
with w at turn-on and the CC kick (~0.8 x VOUT) no longer flipped the latch at ss -40 C (switch held off in the 5.0 V
case); with the capacitor to ground and three diodes, tt passed (largest well-to-gate 4.4 V instead of ~5 V) but MDP's
gate at wl weakened the saturated on-level and the ss/ff saturated turn-offs were not measured; with the latch's
inverter back on ground, pg at wl made it fight its PMOS and the tt turn-off slowed by 0.4 ns. Three PMOS diodes
from w holding pg up against a weak keeper keep pg ~4 V below w at 5 V, but at w = 7 V pg sits at ~3 V, the latch's
NMOS turns on and the latch settles in its on-state (switch gate 5.3 V below w). Not fixed: the candidate keeps the
first cut's latch. Bench: turn-off block deck (largest w - pg, w - pd printed), tt/ss/ff.
