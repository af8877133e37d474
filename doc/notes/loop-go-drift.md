# Loop bench: negative output conductance at light load

Cause: with a single -dvo segment compared with the end of the hold, the drift of a not quite settled operating point
(a few 0.1 mA over the segments) read as go = -5 to -50 mS at 0.5 mA; with a negative go the .ac model had a
right-half-plane output pole and no crossover was found (3.8 V, 14 MHz and 5.0 V, 6 MHz, 0.5 mA; benches/loop.sp, tt).
Fix: +dvo and -dvo segments, go from their difference, as the definition asks (+-delta around the operating point).
