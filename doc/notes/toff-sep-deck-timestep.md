# Turn-off block deck: time step collapses at the turn-off

Cause: breakpoints of sources unused in the run (the 14 MHz waveforms, the code steps) fell on a turn-off edge
of the 5 mm switch; ngspice stopped with 'Timestep too small ... trouble with node vc3#branch' at 85.71 ns in
the saturated ramp runs (tt and ss). Code bits built as behavioural sources with floor(), and a max() source
for the switch's Vsg, stalled the step near slow trips the same way.
Fix: every breakpoint of an unused source is moved past the run (time offset by 1 ms outside mode 3), code bits
are PWL sources at parameter levels, Vsg is computed from saved vectors after each run, and the thresholds are
taken with the AC node driven stiffly.
