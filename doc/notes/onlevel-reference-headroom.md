# On-level: the booster's reference chain ran out of headroom

Cause: the static level came from the booster's reference chain (replica r1, a PMOS shift to r2, an NMOS sink); at
the top of vcl r2 sat at the 2/2 um sink's compliance (0.3-0.45 V) with the shift devices' wells on w (body effect),
so r1 and vgl stayed ~0.25 V above the DC level: Vsg 1.5-1.7 V, 13 mA at 3.8 V, 14 MHz (stage bench, tt).
Fix: a level diode (1/5000 of the switch) directly on vgl with its own sink (no shift in the static path), 8 um
sinks, the shift device and the sense follower in wells on their sources: 18 mA at the same point.
