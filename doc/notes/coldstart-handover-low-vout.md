# Cold start on transistors: vcl at the hand-over, and the stage at VOUT 2.1-2.5 V

Seen: the coldstart bench (`signoff sim signoff/maprex.toml coldstart --corner C --at amp=3.8 --at fc=F --at
iload=10e-3`) on 7dedbaf, the circuit before this note's change. ss 6 MHz: act first rises at 24.69 us, changes
6 more times and VLOAD is at 2.22 V at 40 us. tt 14 MHz: act rises at 8.29 us, falls at 13.14 us, rises again at
14.08 us, and VLOAD reaches 3.2 V at 30.3 us.

Cause at tt (vcl saved): the hold fed 0.6 uA into Cc (~20 pF behind Rz), so after the real passive rise vcl sat at
0.28 V when act rose, not at its 1.0 V hold. The error amplifier then raised vcl at ~0.5 V/us while VOUT sagged
from 2.33 to 2.10 V (13.1 us) and the detector fell back. In passive mode the hold pulled vcl back down, Cc kept
~1.9 V, and the second hand-over climbed. A diagnostic copy with vcl and Cc held at min(1.6 V, VOUT - 0.3 V) by an
ideal source until the release gave no fall-back and 3.2 V at 21.4 us.

Cause at ss (vcl, Cc, the target, the switch currents saved; block decks of the stage with VOUT held): vcl's level
is not the limit. With vcl and Cc held at 2.1 V until the release (ideal source, carrier at full amplitude), switch
A carried 1.8 mA on average at VOUT 2.32 V, less as VOUT fell, and the detector fell back every ~6 us. With VOUT held
at 2.2 / 2.35 / 2.5 V the stage gives ~0 / 5 / 9 mA at 6 MHz and ~0 / 1.3 / 7.8 mA at 14 MHz for any vcl from 1.6
to 2.5 V. One cycle (VOUT 2.35 V, vcl 2.1 V, 6 MHz): at turn-on the gate's charge lifts vgl by ~0.25 V, the level
diode (a few uA into the 40 pF reservoir) cannot pull it back within the cycle, and the booster holds vgl only near
its reference r1 + 0.1 V, with r1 ~1.38 V below w because the reference chain (two PMOS diodes over an NMOS sink)
has no compliance at w ~2.35 V (r2 at 0.05-0.25 V). The switch's Vsg stays at 1.2-1.3 V against |Vtp| ~1.15 V at
-40 C; statically the same on-level gives 1.47-1.59 V, limited by the V-I mirror's diode on VOUT.

Cause at ff 6 MHz (after fix 1): act rises at 21.7 us, no fall-back, but VOUT stays at 2.28-2.31 V until 40 us with
vcl at its ceiling (~2.1 V): the switch in current limit collapses each cycle (the pull-up turns itself on as the
well rises, review finding R25) and AC flies to ~5.05 V, so the stage just carries the load.

Fix 1 (error amplifier's hold): while en is low a ~40 uA source precharges vcl and Cc together (Rz shorted by a
pass gate) onto a hold clamp that is a 10x copy of the on-level's linear V-I device on 10 kohm: the V-I law at ~4 uA,
~1.6 V at every corner (block deck, VOUT 3.0 V: 1.68 / 1.65 / 1.61 V at ss / tt / ff), reached within ~1-2 us of
the bias starting. Cold start with it: tt 14 MHz 22.4 us, tt 6 MHz 37.1 us, ff 14 MHz 16.7 us, no mode change;
ss 6 MHz still never (6 changes); ff 6 MHz stays at 2.28 V (above). Startup bench at tt: 3.8 V 14 MHz hand-over
0.15 us, no change; 5.0 V 14 MHz 0.33 us and no change within 5 us (0.97 us and 2 changes before), with switch peaks
of 126-163 mA over its first 4 us against 113-141 mA before (the 5.0 V entry collapses as before, R25).

Fix 2 (on-level's reference at low w, and the soft start). One cycle read on the stage deck (VOUT held at 2.35 V,
vcl 2.0 V, ss -40 C, 6 MHz, r1, r2, x, vgl, w saved): at rest r2 sits at 0.07 V (XMN2's compliance) and vgl at
1.07 V, 1.31 V below w. While the switch conducts, w rises with AC from 2.38 to 3.79 V and r1 and r2 follow it
through XCR1 and XCR2, so the booster keeps vgl at r2 + ~1 V and the switch's Vsg at 1.28 V (12.5 mA peaks, 4.4
mA mean). Change: XCR2 reaches r2 through a switch XMSW that a headroom flag q closes only while r2 stands clear
of XMN2's compliance (q at w for w above ~2.8 V at ss, ~2.6 V tt, ~2.2 V ff; DC operating points), and XCR1 ties
r1 to r2 instead of w. At low w the reference no longer rides up with w at turn-on, so the booster holds vgl
deeper: the same cycle gives Vsg 1.63 V, 85 mA peaks and 31 mA mean. At 3.3 and 5.0 V q sits at w and the
reference follows w as before: onlevel_dc old against new at tt, ss and ff (corner temperatures and 27 C) differ
by at most 1.7 mV of Vsg and 1.5 uA of draw. Soft start: with the on-level change alone the ss 6 MHz cold start had
no mode change but ended at 3.155 V at 40 us, the climb following the target's ~7.5 us relaxation at ss (vcl
1.7-1.8 V, below its ceiling), so Rss went from 5 to 3 Mohm (tau ~3.6 us at tt; erramp_softstart at 5.0 V: 3.2 V
7.5-7.9 us after the hand-over at tt and ss, against 13.3-14.0 us, stage's mean current up to 32-36 mA against
23-25 mA).

Runs with fix 2 (`signoff sim signoff/maprex.toml coldstart --corner C --at amp=3.8 --at fc=F --at iload=10e-3`,
and `startup`, `regulation`, `eff` likewise): cold start ss 6 MHz 35.6 us, tt 6 MHz 31.4 us, ff 6 MHz 31.8 us, no
mode change; with the on-level change alone (5 Mohm) tt 14 MHz 22.4 us and ss 14 MHz 27.6 us, no mode change.
Startup bench at 3.8 V, ss 6 MHz: no mode change, VLOAD 2.90 V at the end (2.21 V with fix 1). Regulation tt 3.8 V,
14 MHz, 20 mA: 3.2962-3.3023 V, start check passed; eff there 84.96 %, reverse charge 3.18 %, codes 9 / 9. The
largest AC rose: coldstart tt 14 MHz 9.09 V (7.50 V with fix 1), ff 6 MHz 6.74 V (5.07 V), R11.

Fix 2 at 5.0 V: with the reference freed from w, the startup run at ss 5.0 V, 14 MHz stopped with 'timestep too
small' 0.77 us after the release (by-hand reruns of its run.sp: the same with Rss at 5 Mohm; it completed with the
old on-level and 3 Mohm). Read on the saved nodes: switch A's gate stayed at ~1.0 V after its turn-off while AC1
was near 0 (-36 mA, backwards), and switch B then turned on with its gate at 0.5 V, 100 to 292 mA within 3 ns. Tried, not kept: a switch beside XMSW gated by the amplitude sense fb (the
reference follows w again once fb holds a 5.0 V peak). fb is 0 in passive mode (the wells sit on VOUT) and needs a
few cycles after the release, and the run still stopped at ss 5.0 V, 14 MHz (15.0 us) and now also at tt 5.0 V,
14 MHz (15.7-16.0 us), which completes without it; in two first forms (a series device in q's pull-down behind an
inverter on fb; the side switch with c2 floating at DC) the startup bench at ss -40 C lost its transient operating
point ('Transient solution failed'). Open: the ss 5.0 V, 14 MHz startup run (rows handover_peak_5v and
handover_overshoot_5v, not measured before either) stops; its cause was not run down beyond the cycle read above.

Sign-off run on bcf715d (CI, doc/runs.md): cold start 15.8-35.6 us at 3.8 V, 10 mA, both carriers and every corner,
no mode change; hand-over 0.15-0.27 us at 3.8 V with no mode change at any corner; the ss 5.0 V, 14 MHz startup run
stopped ('timestep too small'); the regulation, eff, load-step and loop rows as in signoff/pending.
