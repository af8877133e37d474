# Trim logic: d_cosim does nothing in a deck's second transient

Cause: a deck that ran two transients (the startup bench: first the detector's slow threshold ramp, then the
hand-over) left the Verilator model of the trim logic inert in the second: its codes stayed at 0, took no reset
and no step, with or without `reset` between the analyses and with a real reset pulse (shown by a two-transient
deck of the logic alone). The first-cut startup runs began every hand-over at code 0, the latest turn-off.
Fix: every deck with the trim logic runs one transient. The startup bench measures the threshold in the same
transient, on a second bias and detector whose rail ramps through the threshold while the coil is silent and the
output is held at 2.0 V; the output is then preset to the sampled threshold + 20 mV and released at a carrier zero
crossing (benches/startup.sp); tools/measure.py times the hand-over from that release.
