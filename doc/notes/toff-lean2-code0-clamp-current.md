# Turn-off comparator (lean, second pass): code 0 moved early with the replica clamp

Cause: with d1 clamped a few tens of mV above MR's trip, the clamp still carries a few uA when d1 reaches the trip, so
M1 must carry that much more than its sink: every code's threshold moved up by 17-23 mV (code 8: 94 -> 117 mV at tt),
which would put code 0 at about +15 mV, an advance that no code removes (R15).
Fix: M1's sink MS1 from 20 to 19.3 um (3.5 % less current): code 0 at -1.3 / -3.0 / +6.3 mV (tt / ss / ff), range
and LSB unchanged. Bench: threshold ramps (1 mV/ns, codes 0, 4, 8, 12, 15) of the turn-off block deck.
