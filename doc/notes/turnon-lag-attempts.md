# Turn-on lag: attempts

Budget (architecture, section 1 "Turn-off path"; the turnon_lag rows): 1.0 ns at tt, 2.0 ns at ss and ff, AC_x
crossing VOUT at ~1 V/ns to the switch's gate through w - |Vtp|. Before: 1.50 / 1.23 / 1.78 ns (tt / ss / ff). Where
it went at tt: ~0.73 ns from the crossing to drv (d1 climbs from ~0 V to XT's trip, then XT and the NOR) and
~0.77 ns from drv to the gate, with the pull-up MUP still on at turn-on: the kick of the coupling capacitor took pg
from 0 V to only ~2.75 V with w at 4.2 V, and the keeper (4 um against ~7 pF on pg) needs nanoseconds, so MUP and
the on-level switch MDN conducted together.

Runs: `signoff sim signoff/maprex.toml turnoff --corner C [--at vo=2.1]` on the working tree of branch h_ton at the
stated pass ("before" is b15f2b4). Sweeps marked "block copy" ran on a copy of the bench's deck that keeps only the
100 mV/ns triode segment (or only the 20 mV/ns saturated one), same corners, on the working tree of branch h_ton.
Overlap charge = integral of min(I(MUP), I(MDN) + I(MDP)) over the turn-on edge of the 100 mV/ns segment (20-30 ns),
block copy, with 0 V sources in series with the three devices.

## Driver

1. pg's off-level lifted so that the turn-on kick lands pg near w. First a diode-connected NMOS under XLBN with a
   ~1 uA pull-up: pg off-level ~0.8 V, turn-on 1.48 ns (block copy). Two failures: the keeper latch (XLBP from w,
   gate pd) became bistable (operating point with pg at 1.8-2.4 V, pd low and MDP on while off), and the level is
   fixed to ground: at VOUT 2.1 V, ss -40 C, MUP's Vsg while off fell to ~1.2 V, about its |Vtp|, so the hold of
   the gate would be lost. Not taken.
2. pg's off-level from VOUT through two PMOS diodes (XLCA, XLCB, body on w) against a ~4 uA sink (XLBN 0.42/20):
   pg = VOUT - 2|Vtp|, 0.6 / 0.9 / 1.3 V at ss / tt / ff and 0 V at VOUT 2.1 V, so MUP holds with Vsg ~2|Vtp| while
   off and the kick lands pg within ~0.5 V of w. The keeper is cut while off (XLBS, gate n3), so pg has one stable
   off state. At ff pg at 1.3 V pulled pd down to 2.86 V through XLAN (crowbar, MDP's gate off its rail): XLAN now
   conducts only with n4 high (XLAS). Overlap 8.1 -> 2.2 pC a turn-on edge at tt, 13.8 -> 5.7 mA peak (block copy).
3. With MUP off at once, MDN's gate driver XIBP 14 -> 20 -> 28 um (block copy: 1.40 / 1.36 / 1.34 ns; 40 um 1.33 ns at
   17 mA peak overlap): 28 um taken (peak ~11 mA, below the 14 mA before).
   Figures of the driver alone (passes 2 and 3 at 20 um, commit d5809b7): ton 1.38 / 1.16 / 1.60 ns, all turn-off
   rows met; turn-off +0.12 ns at 100 mV/ns, +0.05 ns at 20 mV/ns saturated. Cause: after turn-on pg sits above w
   (w falls after the switch conducts and the keeper pulls pg down slowly through ~7 pF), so the turn-off kick lands
   ~0.3 V higher; keeper 8-24 um did not change it (block copy).
4. Not taken (block copy, tt): stage 3 40/24 um (+0.01 ns, loads drv); XI3N 12 -> 18 um (-0.05 ns, but
   toff_ns_20_sat 1.5001 ns at tt, run on the working tree); CC 8.4 or 11 pF (no gain, turn-off +0.01 ns); MDN
   200 um (-0.004 ns); XLAN/XLAS doubled (-0.016 ns, turn-off +0.01 ns); a pg pull-down pulse while n3 and n4 are
   both high (no effect on turn-off); the keeper from w alone (without XLBS) left pd floating while off and the
   operating point took pg = w (MUP off while off).

## Comparator: keep-alive on d1

5. A follower XKF from VOUT onto d1 whose gate vka comes from the bias (1 uA mirror into two NMOS diodes), supplied
   only while AC_x is above ~1.5 V (XKS, gate aib). First cut 20 um, clamp ~1.0 V (working tree, run K): ton
   1.24 ns at tt, but toff_ns_20_sat 1.53 ns at tt (XKF's source loads d1) and pol right in only 4 of 6 at ff (d1
   held near the trip in the polarity window). Fix: XKF 8 um, and supplied only while qd is low (XKS2: not while on,
   nor in the ~3 ns after turn-off): 1.24 / 1.02 / 1.47 ns, pol 6 of 6 (run K2).
6. Clamp 0.9 -> 1.1 V (bottom diode 4/1 -> 1.4/1): 1.19 / 0.97 / 1.43 ns (run L). A clamp nearer the trip was not
   tried further: at ss -40 C the clamp is ~1.4 V and n1 already dips to ~3.0 V before the crossing.
7. XKF in two fingers with d1 on the shared strip (least junction on d1): toff_ns_20_sat 1.465 -> 1.446 ns (block
   copy); with XIBP 28 um: 1.16 / 0.94 / 1.40 ns (run P, commit 1187c26).
8. Bias input open (Ib removed in a copy of the deck, all segments, 1187c26): off at tt and ff, but at ss -40 C the
   switch turned on in the 100 mV/ns and 20 mV/ns segments (ton 12.9 ns). Cause: with no bias the mirrors still
   pass a little (the wake's step couples ibias ~60 mV below VOUT), and vka, a node with no real DC path then, was
   lifted ~0.8 V by XKF's Cgd when nkf stepped to VOUT at the wake; d1 followed it to the trip. Fix: ~100 fF from
   vka to ground (XKC) and the stand-in diode 1/1 (clamp ~0.9 V at tt without the wake's overshoot): 1.18 / 0.98 /
   1.41 ns (run Q, commit 2047eb3). Bias open, same check: off at tt and ff; at ss -40 C the switch turns on in the
   1 mV/ns threshold segments and in the 20 mV/ns saturated segment, as it does before (b15f2b4, same check), and
   no longer in the others.
9. Not taken (block copy, tt): the NOR's pull-up NP1 10 -> 24 um, or 20 um in two fingers: -0.05 to -0.06 ns but
   toff_ns_20_sat +0.03 ns (a stronger series pull-up holds drv up while n1 rises slowly); clamp ~1.12 V with the
   capacitor (bottom diode 0.5/2): 1.13 ns, toff_ns_20_sat 1.483 ns.

## Result

| figure | tt before / after | ss -40 before / after | ff 105 before / after | ss, VOUT 2.1 V before / after | budget |
|---|---|---|---|---|---|
| ton_ns | 1.50 / 1.18 | 1.23 / 0.98 | 1.78 / 1.41 | 3.68 / 3.63 | 1.0 tt, 2.0 |
| toff_ns_100_tri | 0.86 / 1.03 | 0.65 / 0.78 | 1.08 / 1.33 | 2.76 / 3.16 | 1.5 tt, 2.0 |
| toff_ns_20_tri | 1.00 / 1.15 | 1.00 / 1.14 | 1.22 / 1.42 | 3.67 / 4.60 | same |
| toff_ns_100_sat | 0.46 / 0.58 | -0.24 / 0.09 | 0.90 / 1.06 | (not meaningful) | same |
| toff_ns_20_sat | 1.35 / 1.46 | 0.64 / 0.75 | 1.70 / 1.80 | (not meaningful) | same |
| adv0 / adv15 / lsb (mV) | 1.6 / 175 / 12.1 -> 1.5 / 175 / 12.1 | 3.2 / 184 / 12.8 -> 3.0 / 184 / 12.8 | 0.9 / 164 / 11.4 -> 0.8 / 164 / 11.4 | 30.8 / 195 / 11.7 -> 27.9 / 191 / 11.7 | +-10 / >=150 / <=15 |
| dl pulses min / max | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 |
| pol right (14 MHz, 3.8 V) | 6 -> 6 of 6 | 6 -> 6 | 6 -> 6 | 4 -> 6 | 6 |
| icmp_ua | 128.4 / 141.8 | 127.8 / 139.4 | 120.4 / 136.9 | 74.8 / 74.0 | <= 150 |
| overlap charge a turn-on edge (block copy) | 8.1 / 2.8 pC | 4.1 / 2.9 pC | 21.2 / 2.7 pC | - | not above before |
| peak of that overlap current | 13.8 / 11.0 mA | 10.1 / 12.4 mA | 17.4 / 9.2 mA | - | |

Runs: before b15f2b4, after 2047eb3 (run Q). Every turn-off row is met at its corners; the tightest is
toff_ns_20_sat at tt, 1.46 ns against 1.5. The keep-alive adds ~11-17 uA to the comparator's mean current (the
follower supplies MS1's ~90 uA while armed and off). New devices' |Vgs|: XLBS sees w on its gate-source while on,
as MUP and the keeper do (up to ~5.1 V at 5.0 V amplitude, from the node ranges, not measured); the others stay
within VOUT.

Open: turn-on lag 1.18 ns at tt against 1.0. What is left at tt: ~0.56 ns from the crossing to drv (d1 climbs
~0.75 V from the clamp, XT ~0.18 ns, the NOR ~0.19 ns) and ~0.62 ns in the driver (stage 3 ~0.2 ns, stage 4 and
the kick ~0.2 ns, the gate's 1 V fall ~0.25 ns). Each faster stage found costs turn-off time at 20 mV/ns
(saturated), which has 0.04 ns left at tt. Also open: turn-off is slower after the driver change (pg rides above w
while w falls; passes 3); at VOUT 2.1 V, ss, turn-off at 20 mV/ns takes 4.6 ns (3.7 before).

Whole circuit, one run, not iterated (`signoff sim signoff/maprex.toml eff --corner tt --at amp=3.8`, commit
2047eb3): efficiency 86.9 % (85.1 % before), reverse charge 4.99 % (2.80 % before; row reverse_charge met at <= 5,
reverse_charge_low missed as before), codes 14 / 14 with no margin (9 / 9 before): trim_range missed; turn-on lag
1.57 ns (1.84 ns before); dl pulses min 0; 2 of the 8 mismatch samples did not start from their presets (VOUT at 0 V
at 0 ns), so trim_range_mismatch was not measured. Read from that run's waveforms beside the one of the same bench
before (working tree of branch h_toffB at 00cdf1a): in both, the well of switch A falls to ~2.4 V right after each
turn-off, so the gate, held on the well, lets the switch conduct backwards while AC_x is below VOUT; before, the
codes walked down from 13 to 9-10, now they stay at 13-15 and the turn-offs come with ~25 mA still forward (17-20 mA
before), although AC_x still rises 0.09-0.13 V above VOUT after them (0.03 V before). So the trim now reads "late"
more often; why was not found (the block bench's pol is right 6 of 6 at all three corners). The gate's last 0.8 V
rise at turn-off takes 0.13-0.16 ns (0.10-0.11 ns before): the pull-up's gate sits higher while on (passes 3). Open, and to be settled before these changes are taken: which of the two changes (driver at
d5809b7, keep-alive at 1187c26 / 2047eb3) moves the trim, by a whole-circuit run of each.

Outcome: not taken into the project. The circuit of these passes stays on branch h_ton (driver d5809b7, keep-alive
1187c26 / 2047eb3); the project keeps the current-mode comparator and the first cut's driver, with the turn-on lag
at 1.50 / 1.23 / 1.78 ns (tt / ss / ff). Reason: in the one whole-circuit run the codes sat at 14 / 14 with no
margin and the reverse charge rose from 2.80 to 4.99 %, with the cause not found; which change moves the trim is
the first step of the next attempt.
