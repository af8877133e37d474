# Turn-off comparator (lean): a lower clamp on d1 held the switch off at ff 105 C

Cause: moving the d1 clamp ~0.15 V lower (a resistor under the pair's gate) cut the tt turn-off by ~0.5 ns, but the
gap between the clamp level and MR's trip (VOUT - |Vtp|) tracks one |Vtp| and the drive of the diode: ~0.65 V at tt,
~0.15 V at ff 105 C. At ff the clamp sat at MR's trip, n1 drifted to mid-rail while on and the switch turned off right
after blanking. Fix: clamp gate back on the pair's gate (no resistor). Open: a clamp reference that tracks MR's trip
(a stack of two PMOS diodes at 2 uA was kicked at turn-on and sat at the trip; a replica of MR at its keeper current
plus one diode, at 10 uA, puts d1 0.3 V closer: with M1 retrimmed (68 um) the 100 mV/ns triode turn-off is 2.14 ns tt,
1.84 ns ss but 2.55 ns ff, and 146 uA at 5.0 V tt: not better at every corner, not taken).
Bench: turn-off block deck at ff 105 C (on-state d1 and n1 before the ramp).
