# Loop bench: stage transconductance lost in cycle-to-cycle jitter

Cause: with the behavioural comparators the output current varies +-3-5 mA from cycle to cycle at a fixed vcl; steps
of +-20 mV averaged over 2 cycles gave go_ps = -8 mS and a gm_ps 10x below the static slope, and the integrator that
finds the operating point (fixed gain) rang or ran off at stage gains from 5 to 250 mA/V (benches/loop.sp, tt).
Fix: +-60 mV and +-50 mV steps, 8-cycle segments averaged over the last 5, and an integrator whose rate is set by the
relative error (0.5 V/us * tanh(error / (iload/4 + 0.2 mA))) from a per-condition preset of vcl.
