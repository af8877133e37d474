# On-level and error amplifier at VOUT 2.1-2.5 V: the hand-over's dip and the booster's reference chain

Runs: `signoff sim signoff/maprex.toml startup --corner C --at amp=3.8 --at fc=F` on 4954524 ("before") and on the
working tree of branch h_onlvl ("after"); nodes from by-hand reruns of those run.sp files with vcl, the target and the
on-level's nodes saved; benches/blocks/onlevel_stage.sp (VOUT held, 14 MHz, codes 15) and onlevel_dc.sp.
Seen before (tt, 3.8 V):
- The dip at the release. The bench lifts VOUT from 2.0 V to the threshold + 20 mV in 50 ns; the target vt follows
  the divided VOUT through Css (1.2 pF) on the sense divider's ~255 k (~0.35 us), so when act rises (80 ns later) vt
  sits ~40 mV below vs. The amplifier pulls vcl from the hold (1.00 V) to 0.64 V, both switches stay below Vsg 1 V for
  ~1 us, and handover_time is the soft start's way back (2.11 us at 6 MHz, 1.98 us at 14 MHz).
- At 14 MHz the switch's Vsg in the run stays at 1.27-1.31 V against 1.48 V static (VOUT 2.2 V, vcl 2.0 V). Stage deck
  at VOUT 2.2 V, vcl 2.0 V: the booster holds vgl at r1 + ~0.1 V, and r1 = r2 + Vsg(XMR2) with r2 at XMN2's compliance
  (0.15-0.2 V while w = VOUT): w - r1 <= ~1.2 V whatever Iref, a PMOS diode stack over an NMOS sink (R9). With the V-I
  fed from a 3.3 V source in a test copy (the law of 3.3 V at VOUT 2.2 V) the stage still gave only 10.6-12.0 mA at
  vcl 2.0-2.2 V; with the present one 3.7 mA.
- The V-I starvation (XMP1 takes ~1.46 V of VOUT) caps the static law at ~1.5 V (note "Start-up: after the hand-over
  at ~2.3 V the output climbs slowly ...").
Fix:
- Error amplifier: while en is low the target follows a tracking divider (11 x 10 k, the same 4/11 tap, switched on
  only while en is low: ~21 uA at 2.3 V, none in regulation) through a 4 um pass gate: vcl starts at the hold and rises.
- On-level, start-up flag st: vcl within ~0.15-0.25 V of VOUT (the amplifier out of range; at VOUT 3.3 V vcl stays
  <= 2.8 V, so never): XMP1's gate goes ~0.5 V below d1 (1.2 M and a 0.3-0.5 uA sink; a pass gate shorts them
  otherwise), and a second booster senses the switch's Vsg through a copy of the level diode against Iref (no stack).
- Law at 3.3 V, onlevel_dc (w 3.3 and 5.0 V, tt, ss, ff at 27 C) old against new: largest |dVsg| 3, 2, 6 uV.
  Static Vsg at vcl 2.1 V with w = VOUT + 0.3 V, tt: 1.69 and 1.75 V at VOUT 2.1 and 2.2 V (was 1.43 and 1.49 V).
After: `signoff sim signoff/maprex.toml startup --corner C --at amp=A --at fc=F` (10 mA), before (4954524) -> after
(working tree of branch h_onlvl); vload_end is VLOAD over the run's last us (5.3 us after the release):
| C, A, F | active_us | chatter | vload_end (V) | vac_max (V) |
|---|---|---|---|---|
| tt, 3.8 V, 6 MHz | 2.106 -> 1.272 | 0 -> 0 | 2.691 -> 2.791 | 3.86 -> 3.86 |
| tt, 3.8 V, 14 MHz | 1.977 -> 0.906 | 0 -> 0 | 2.164 -> 2.389 | 4.25 -> 5.21 |
| ss, 3.8 V, 14 MHz | 0.227 -> 0.227 | 2 -> 2 | 2.302 -> 2.296 | 5.37 -> 5.79 |
| ff, 3.8 V, 14 MHz | 2.442 -> 1.370 | 0 -> 0 | 2.625 -> 2.876 | 6.62 -> 7.22 |
| tt, 5.0 V, 14 MHz | 2.335 -> 1.439 | 2 -> 3 | 2.184 -> 2.227 | 8.02 -> 8.08 |
The error amplifier's change alone (same commands, working tree with only the error amplifier changed): tt 6 MHz
1.272 us; tt 14 MHz 0.870 us, VLOAD holding at 2.28-2.30 V (2.303 at the end); ss 14 MHz 0.227 us, 2 changes; ff
14 MHz 1.335 us. With st, tt 14 MHz climbs from 2.28 V (1.3 us after the release) at ~40 mV/us, ~60 mV/us towards
the end; 6 MHz is unchanged by st (vcl stays ~0.5 V below VOUT: the stage follows the soft start).
Regulation (`... regulation --corner tt --at amp=3.8 --at fc=14e6 --at iload=20e-3`): vout_min/max 3.2963/3.3028 ->
3.2948/3.3040 V, iq 360.7 -> 360.7 uA, start check passed. Error amplifier alone (benches/blocks/erramp_ac.sp, tt):
a0 69.39 -> 69.41 dB, 14.19 -> 14.18 dB and 137.3 deg at 400 kHz, zero 51.0 kHz, vmid unchanged; hold with en low
0.998 -> 1.015 V (the tap sits ~0.3 % above vs).
Tried, not kept (stage deck, tt, 14 MHz unless stated): a fixed 0.5 V shift of the mirror's gate at every VOUT moves
the 3.3 V law by up to 0.067 V (channel-length modulation); an NMOS follower as the shift needs Vgs < |Vtp| and
leaked (Vsg 1.38 V at vcl 0.6 V); the second booster always on moved the stage current at 3.3 V by up to -19 %
(vcl 1.2 V); releasing the amplitude sense in st gave 8.7 mA instead of 17.0 mA at VOUT 2.3 V, vcl 2.15 V (reverse
current); a half-current threshold for the second booster 15.6 mA.
Still open:
- ss, 3.8 V: 2 mode changes as before. For ~3 us after the release vcl climbs from the hold at ~0.27 V/us (Cc's slew),
  the run's Vsg stays at 1.04-1.10 V (below |Vtp| at -40 C, 2-3 mA peaks) and VOUT sags to 2.10 V; st trips at ~3.1 us
  (by-hand rerun of the ss run with vcl and st saved), just as act falls. With st on, the stage gives 80-84 mA peaks but
  ~1 mA net (1.9 mA of reverse current); stage deck at ss -40 C, VOUT 2.2 V, vcl 2.1 V: 59 mA peaks, -2.6 mA net
  (in the cycle looked at, the comparator trips off on the ring of AC after turn-on). The limit at ss is the
  switching at low VOUT, not the law.
- 5.0 V, tt, 14 MHz (no chatter row at 5.0 V; the climb rows unmeasured): the mean switch current is negative through
  most of the run before and after (reverse current up to 49 mA mean from the late turn-off at low VOUT); st raises
  the largest peak from 152 to 180 mA.
- vac_max grows with the drive (tt 14 MHz 5.2 V, ss 5.8 V); ff 3.8 V was 6.6 V before and 7.2-7.75 V after the error
  amplifier's change (R11).
- CPU of the startup run at tt 14 MHz: 198 -> 354 s; ff 14 MHz 292 -> 399 s.

Outcome, with the current-mode comparator merged (7d450d7): the start-up mode of the on-level made the startup run at
ss -40 C lose its operating point (note "Startup bench at ss -40 C: no transient solution"); with a .nodeset on its
flag the run completed, but beside the error amplifier's change alone it gave nothing
(`signoff sim signoff/maprex.toml startup --corner C --at amp=A --at fc=14e6`, working trees of 7d450d7 with the
.nodeset, and of 7d450d7 with the on-level of 4954524): ss 3.8 V handover 0.19 us and 2 mode changes in both;
tt 3.8 V 0.73 us, no chatter, VLOAD at the end 2.373 V with it and 2.394 V without; tt 5.0 V 0.90 / 0.97 us, 2 mode
changes in both; CPU 238 / 217, 309 / 260 and 360 / 310 s. Kept: the error amplifier's tracking divider. Not kept:
the on-level's start-up mode (the on-level is that of 4954524 again); its R9 item stays open.
