# Loop bench: sim_us missing after the .ac

Cause: sim_us was computed from the transient's time vectors before `reset` and the .ac; the .ac made a new current
plot, so `print sim_us` at the end found no such vector and the sign-off run gave no figure at any of the 8 points
(signoff sim ... loop, tt). Fix: sim_us computed at the end from the deck's constants (hold + four segments).
