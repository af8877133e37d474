# Benches: 'timestep too small' at the coil and at the logic's output sources

Cause: trapezoidal integration stalled at the violent AC edges when a switch interrupts coil current; the failure
was reported at the trim logic's ideal output sources (b.xdut.xlogic.bcb*), which drove the DAC gates directly.
Fix: gear integration for all benches ([spice] options in signoff/maprex.toml), a maximum step of 2 ns in the
4 us runs, and 500 ohm output resistance behind the logic's output sources (analog/logic_cosim.spice).
