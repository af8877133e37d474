# Turn-off comparator (lean): the offset DAC compressed at high codes

Cause: the code switches (gate at VDDL, 1.71-1.89 V) and one shared enable degenerated the DAC sinks' sources; the
shared drop grew with the total current, so steps fell from 14 mV (code 0 to 4) to 9 mV (code 12 to 15), and the
narrow LSB device (1.45 um) gave less than its width ratio. Fix: every bit made of equal 1.1 um fingers (1, 2, 4, 8),
each code switch sized with its bit, two wide enables (24 um): LSB at most 12.5 mV (tt), 11.6 (ss),
14.4 (ff); range 163-206 mV. Bench: threshold ramps at codes 0, 4, 8, 12, 15 of the turn-off block deck.
