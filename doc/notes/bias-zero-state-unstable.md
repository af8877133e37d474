# Bias: the zero-current state started by itself

Cause: a beta multiplier's zero state is unstable in weak inversion (loop gain ~K), so it started from leakage and
the rail ramp with the start-up device removed: the start-up was not necessary, and a fault could not be caught.
A 2-4 Mohm shunt on vn made the zero state stable but cut the current by 20-50 %.
Fix: a weak clamp XMSK on vn, gated by the start-up node, on only while the core is off (analog/bias.spice).
