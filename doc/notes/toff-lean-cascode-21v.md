# Turn-off comparator (lean): a cascoded gain node cannot reach logic levels at VOUT = 2.1 V, ss -40 C

Cause: an NMOS cascode (gate at VOUT) on the gain node keeps an inverter's gate below VOUT - Vgs when AC_x flies to
5.5-7 V (R11), but at VOUT = 2.1 V, ss -40 C the node tops at ~0.9 V, at the inverter's threshold (Vtn ~0.9 V):
the comparator cannot switch (R9). Fix: no cascode; the gain node d1 is read by the gate of a PMOS common-source
stage referenced to VOUT (MR), which sees at most |inp - VOUT| (< 5 V at 7 V). At 2.1 V ss -40 C the path switches
(one dl pulse per cycle) with a 3.4 ns turn-off delay (100 mV/ns). Bench: turn-off block deck with vo = 2.1, vdl = 1.71, ss -40.
