# Start: the coil's first cycles carried 3-5x the steady-state current

Cause: started from an operating point in which the AC nodes sat where the DC solution put them (one at VOUT, one
at 0), the coil's series capacitor took the bridge voltage (3.3 V) and the tank rang at its own resonance: the first
cycle peaked at 448 mA at 3.8 V/14 MHz against 90 mA in steady state (ideal switches, benches/blocks/tank_start.sp).
Fix: at resonance the steady-state current is in phase with the source, so at the carrier's zero crossing (t = 0)
it is zero and the bridge is mid-commutation; presetting both AC nodes low (no voltage across the bridge, none across
the capacitor) starts the ideal bridge within 14 % of its steady-state peak in the first cycle and 2 % by the third,
at 3.8 and 5.0 V, 6 and 14 MHz. Presetting the capacitor to its steady-state -Ipk*wL as well made the first cycle
worse (+25 %), so the preset tank current and capacitor voltage are both zero.
