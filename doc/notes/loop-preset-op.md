# Loop bench: phase margin measured away from the operating point at 5.0 V

Cause: the loop bench started its operating-point integrator from a vcl table of its own (0.86-0.93 V at 5.0 V and
0.5 mA, 1.85 V at 5.0 V, 14 MHz, 20 mA), while the regulation runs settle at 0.97-0.98 V and 1.37 V (tt). In its
hold of 8-10 carrier cycles the integrator did not reach the load: at 5.0 V and 0.5 mA it ended with the stage
delivering -0.17 to -0.21 mA at the foot of the on-level's law (0.9-1.4 mA/V), which put the crossover at 17-22 kHz,
below the compensation zero (29 kHz): 25-35 deg. At 5.0 V, 14 MHz, 20 mA it held vcl at 1.82 V on the stage's flat
top, where the +-60 mV steps gave a negative transconductance and the .ac found no crossing
(`signoff sim signoff/maprex.toml loop --corner tt --at amp=5.0`).
Fix: the loop bench takes its starting vcl from the same presets as the whole-circuit benches (benches/presets.spice,
vcl settled in 6-us regulation runs). At tt the 8 points then give 58-81 deg at crossovers of 0.11-0.65 MHz
(`signoff sim signoff/maprex.toml loop --corner tt`). At 5.0 V and 0.5 mA the integrator still ends off the load
(-0.01 mA at 6 MHz, 2.0 mA at 14 MHz, cycle-to-cycle noise of the mean current at light load): the stage's gain
there is read within ~0.1 V of the regulated vcl, not at it.

In the sign-off run on a clean clone of 7b42dd9 23 of 24 points gave 58-110 deg; at ss 5.0 V, 14 MHz, 0.5 mA the
integrator walked from the preset 1.00 V to 0.76 V in its 10 cycles, where the stage gives -0.5 mA at 0.05 mA/V and
the .ac found no crossing. Confined to the preset +-0.1 V and started after 3 cycles, it still ran to the lower edge
at ss 5.0 V, 14 MHz, at both loads (no crossing at 0.5 mA; 46 deg at 20 mA): in the first cycles the stage's current
is far above its steady value while the on-level's amplitude sense (fb, ~5 cycles) and its reservoir settle.
Fix: no integrator; vcl is held at the preset (the regulation runs' settled vcl at the same corner and conditions)
for the hold, then stepped. ss 5.0 V: 56.5-71.8 deg at its four points, the stage's current at the preset 0.09-0.29
mA at 0.5 mA and 19.2-29.5 mA at 20 mA (VOUT held at 3.3 V here, not at the regulated 3.29-3.33 V)
(`signoff sim signoff/maprex.toml loop --corner ss --at amp=5.0`).
