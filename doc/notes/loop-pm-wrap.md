# Loop bench: phase margin printed as 405 degrees

Cause: cph() unwrapped the loop gain's phase from +180 degrees at 1 kHz, so 180 + phase at the crossover came out a
full turn high (405 for 45) at 3.8 V, 14 MHz, 0.5 mA (benches/loop.sp, tt).
Fix: pm_deg = 180 + phase - 360 * floor(phase/360 + 0.5), i.e. the phase taken within one turn of -180 degrees.
