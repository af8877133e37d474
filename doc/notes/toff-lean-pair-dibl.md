# Turn-off comparator (lean): code 0 offset from the input pair's drain voltages

Cause: with M1/M2 at L = 0.5 um the common-gate pair tripped 42 mV below VOUT at tt 27 C (5 mV at ss -40 C,
34 mV at ff 105 C): at the trip M1 works at a different source-drain voltage than the diode M2, and the 5 V PMOS
at minimum length has strong DIBL and channel-length modulation; one micron of M1 width moved the trip by 11-16 mV.
Fix: L = 1 um pair, M2 at half M1's current and width, M1 width set to 2.5 x M2 for the remaining systematic part.
Code 0 now trips at -4.5 / -2.6 / +4.2 mV (tt / ss / ff). Bench: DC sweep of the input stage, then the threshold
ramps (1 mV/ns, codes 0, 4, 8, 12, 15) of the turn-off block deck.
