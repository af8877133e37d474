# Turn-off comparator (lean, second pass): a larger lead capacitor kept the turn-on step past blanking

Cause: raising the lead capacitor across R1 from 0.8 to 1.8 pF cut the 100 mV/ns turn-off by 0.6 ns (tt), but the
switch's own turn-on pulls AC_x down by ~0.1 V in ~1 ns; through the larger lead this drew the gain node d1 and the
pair's gate out of their on-state, and at ss -40 C they had not recovered when blanking ended: code 0 turned off with
AC_x 61 mV above VOUT (thresholds not measured); 2.45 pF failed at tt too (code 0 at +166 mV). Holding d1 at its clamp
during blanking did not cure it. Fix: 1.25 pF. Bench: threshold ramps (1 mV/ns, codes 0-15) of the turn-off block deck, ss -40 C.
