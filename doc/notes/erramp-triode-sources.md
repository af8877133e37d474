# Error amplifier: DC gain 56 dB

Cause: the top current sources of the folded cascode had 0.29 V across them against ~0.34 V needed (triode).
Fix: wider PMOS bias devices, a weaker cascode-bias diode, PMOS cascodes in their own wells: 69 dB from vout.
