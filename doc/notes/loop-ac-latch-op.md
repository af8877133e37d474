# Loop bench: .ac corrupted by the power stage's operating point

Cause: the .ac pass keeps part 1 (the power stage) in the netlist; at its operating point the bridge's act level
shifter (a cross-coupled latch in the well domain) could sit metastable, and the behavioural comparators' regenerative
states and graded switches did likewise, so the loop gain above ~40 kHz was numerical noise (phase stuck at multiples
of 180 deg) at 5.0 V, 14 MHz, 20 mA while part 2 alone gave fc 494 kHz, pm 74.5 deg (benches/loop.sp, tt).
Fix: .nodeset of the latch in its act-high state; in the .ac pass (sw_tran = 0) the stand-in's switches open, the
gate tied to w and its regenerative states off. Same figures with and without part 1.
