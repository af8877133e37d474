# Error amplifier: entry into active mode at full drive

Cause: en low pulled vcl to VOUT (full drive), so the first active pulse at 5.0 V reached 446 mA (review finding R16),
and the 356 mV error at hand-over then wound Cc up (R22). A first fix (vcl to gnd, target relaxing through 500 k and
2 pF) still kicked vcl to 2.2 V: the soft-start resistor fed 0.6 uA into the divider while en was low (vs 60 mV high)
and vcl had ~0.9 V of dead zone to cross (benches/blocks/erramp_softstart.sp, 5.0 V, tt: 420-560 mA peaks).
Fix: en low holds vcl and Cc on a 1.25 uA NMOS diode (~0.75 V, just below the onlevel's onset) and ties the target to
vs; after en the target relaxes to VREF through 5 M and 0.4 pF; a PMOS clamp from the tap 5/11 VOUT caps vcl and Cc.
