# Turn-off comparator (lean, second pass): drv rebounded after turn-off once d1 sat near MR's trip

Cause: with d1 clamped only tens of mV above MR's trip, d1 returns above the trip within ~1 ns when AC_x lifts after
the switch turns off; n1 fell back to 1.1 V and drv rebounded to 0.75 V (20 mV/ns ramp, tt) before the lock x was up
(x rises through two series 3 um PMOS). The first cut's ~0.6 V swing of d1 had hidden the race (0.09 V rebound).
Fix: the lock's NOR at wp = 6 um and the enable's AOI pull-downs at 1.68 um: rebound 0.11 V, delays unchanged.
Bench: turn-off block deck, 20 mV/ns triode ramp at tt (drv after turn-off).
