# Model bench: the gate charge at full drive was twice the efficiency point's

Cause: qg_p was first taken with vcl at its ceiling, so that the gate swings from the well to about 0 V. That
gave 61 pC per cycle at tt, while the eff bench's whole circuit drew 37 pC per switch and cycle from VOUT and the
well (pgate_mw 2.92 mW). Most of the draw is the on-level's own current (0.38 mA at full drive with the switch off),
and it grows steeply where the on-level enters full drive (35 pC at vcl 2.3 V, 60 pC at 2.5 V). At 61 pC the model
would have lost about 3 points of efficiency to gate drive alone.
Fix: the gate deck sets vcl to the operating point of the efficiency bench's own start (benches/presets.spice at
the corner's logic supply, 3.8 V, 14 MHz, 20 mA), 2.333 V at tt, which gives 43 pC. The value follows the preset
table, so it must be regenerated with the presets when the on-level changes.
