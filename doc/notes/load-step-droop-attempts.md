# Load step droop at 3.8 V: attempts

Limit: droop at most 100 mV and recovery within 2 us after the 1 to 20 mA step (specification, load step rows).
After the step vcl has to climb from ~1.04 V (1 mA) to ~2.0-2.3 V; with the erramp only partly driven by a 20-50 mV
error, vcl rose at ~1 V/us at first and slowed down, and VLOAD's minimum came 1.5-2 us after the step
(tt 3.8 V 14 MHz: vcl 1.06 -> 1.61 V in 0.6 us, VLOAD down 129 mV at 1.9 us).
Runs: `signoff sim signoff/maprex.toml load_step loop --corner tt` on copies of the tree, one change each.

1. Presets of vcl and VOUT at the 1 mA operating point (benches/presets.spice) instead of the 0.5 mA table:
   tt 122 / 130 mV (3.8 V, 6 / 14 MHz), recovery 2.48 / 2.50 us; ss 161 / 184 mV; ff 92 / 103 mV; 5.0 V 35-66 mV
   at every corner (met). Kept.
2. Cc halved (20 -> 10 pF; zero 29 -> 58 kHz): tt 114 / 120 mV, recovery 1.80 / 2.44 us; phase margin 55.6-76.8 deg
   (8 points, tt). Not enough at tt, and ss needs about half the droop. Not kept.
3. Rz 270 -> 405 kohm (x1.5; mid-band gain and crossover x1.5): tt 91 / 98 mV, recovery 0 (met at tt), but the
   phase margin fell to 37.4 deg at 5.0 V, 6 MHz, 20 mA (crossover 0.91 MHz, where the half-period delay and the vcl
   node's pole take their share) and below 45 at a second 5.0 V point. Not kept: it trades a met locked row for a
   row that stays missed at ss (161-184 mV need ~2x).
Next: a gain that does not scale with the 5.0 V heavy-load points, e.g. a slew boost of the erramp on a large error
(the tail current raised while the divided error exceeds a few tens of mV), or a steeper on-level law between the
1 mA and 20 mA points at 3.8 V only.
