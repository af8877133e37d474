# Whole circuit at 5.0 V, 20 mA with the current-mode comparator: higher vcl, a collapse of the switch current, AC flyback

Runs: the sign-off run on a fresh clone of 48a3eb3 (CI, 2026-12-20 17:30-18:03 UTC) against the one on 04d8f93 (the
lean comparator); waveforms from `signoff sim signoff/maprex.toml regulation --corner tt --at amp=3.8,5.0 --at
fc=14e6 --at iload=20e-3` on d6e333a (old presets) and the 6-us preset runs on 7d450d7.
Seen (tt unless stated):
- At 3.8 V the comparator does what its bench promised: the codes trim (9 / 9 at tt, 6 / 6 at ff, margin 5-6; ss
  still 15 / 15), reverse charge 2.2-3.4 % over the corners, efficiency 83.7-87.6 %.
- At 5.0 V, 20 mA the loop settles at a higher vcl than with the lean comparator (6-us runs: 1.74-2.07 V at 6 MHz
  against 1.25-1.43 V in the old presets), the switch peaks rise (177 mA against 112-138 mA at 14 MHz) and AC
  flies to 8.9-9.5 V (vac_max; 10.35 V in the ss 5.0 V, 14 MHz load step) against 5.7-6.9 V before.
- In one 14 MHz cycle (regulation run, tt, 5.0 V, 20 mA, last two cycles): the switch conducts in saturation up to
  176 mA with its gate ~1.7 V below the well; as AC rises (~1 V/ns) the gate follows the well to within 0.3 V, the
  switch current collapses to ~4 mA while the coil still carries ~145 mA and dl is still high (no turn-off from the
  comparator), so the coil's current charges AC and the well to 8.9 V; AC then rings below VOUT with the gate still
  near its on-level (reverse current ~9 mA), and a second conduction of ~50 mA follows before the comparator turns
  the switch off. 1038 time points per cycle against 877 with the lean comparator.
- Consequences in the sign-off run: regulation runs at 5.0 V, 20 mA leave their presets within 50 ns (VOUT +55 to
  +75 mV at ff 14 / 6 MHz and ss 14 MHz, vcl +-0.1 V at tt and ss 6 MHz) and the start check refuses them;
  load step at 5.0 V 104-176 mV at 5 of 6 conditions (54 mV at tt 14 MHz; 35-66 mV at all six before); at tt 5.0 V the eff run gives
  64.5 % and 66 % reverse charge (59.4 % and 88 % before), its mismatch samples 53.8-63.9 % and 66-207 %.
Cause, as far as it was read (one cycle's waveform, not a block deck): the collapse is likely the on-level's hold of the gate against the switch's gate-source
capacitance while AC and the well rise fast (the reservoir and booster act on vgl, not on the gate while its
coupling from AC dominates); it was present before (vac_max 6.9 V) but the higher current limit at which the loop
now settles makes it worse. Why the loop settles higher with the faster turn-off (less net charge per cycle at the
same vcl) was not established.
Not fixed. Next: the stage bench's current against vcl at 5.0 V, 20 mA, 6 and 14 MHz with each comparator (is the
law non-monotonic above ~1.7 V?), then the gate's hold while the switch saturates (a clamp of the gate to the well
minus the on-level while on, or a slower AC slope through the selector).
