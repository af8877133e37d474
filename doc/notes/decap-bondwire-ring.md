# Top: on-chip decap and bond wire rang at 160 MHz

Cause: 1 nF of on-chip decap with the 1 nH bond wire rang at ~160 MHz, +-0.18 V, which corrupted the comparators'
VOUT reference. Fix: 0.3 ohm in series with the decap (analog/maprex.spice).
