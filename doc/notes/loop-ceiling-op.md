# Loop bench: the .ac operating point sat on the error amplifier's ceiling

Cause: at 3.8 V, 14 MHz, 20 mA the stage needs vcl ~2.43 V, inside the soft knee of the ceiling clamp (tap 5/11 of
VOUT, 2.52 V with the full 7.5 uA); in the .ac pass the clamp took the amplifier's current, the closed loop settled
with vcl at 1.5 V and VOUT low, and the loop gain came out at 29 kHz crossover (benches/loop.sp, tt).
Fix: the clamp's gate on the 6/11 tap (ceiling ~2.8 V, past the full-drive end of the on-level at ~2.4 V).
