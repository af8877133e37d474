# Turn-off comparator (lean): the lead capacitor did nothing while the input device was in triode

Cause: while the switch is on, AC_x sits above the threshold, M1 wants more than its sink and its drain d1 rises to
its source; in triode M1's current no longer follows its source, so the bypass capacitor across the source resistor
(the lead term) had no effect until d1 had slewed down ~1.5 V, and the decision took ~1.8 ns after the crossing.
Fix: a PMOS clamp on d1 with its gate on the pair's gate (own well, current limited to ~80 uA by an NMOS sink):
M1 stays saturated near the threshold, and the 5.0 V saturated case costs at most the limit. Bench: turn-off block
deck, 100 mV/ns ramp (node timings of d1, n1, drv, g).
