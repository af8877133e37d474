# Turn-off comparator, current-mode decision stage: attempts

Topology (architecture, section 1 "Turn-off path", and the comparator row of section 2): the common-gate pair, its
code DAC and the lead capacitor stay; the gain node d1 with its replica clamp and the PMOS reader MR give way to a
current comparator after Traff: an inverter XT reads d1, and a PMOS source follower MFP from XT's output n1 sinks
the excess back from d1, so d1 moves a few hundred mV while the sign of M1's current minus its sink MS1 and the DAC
decides n1. n1 drives the NOR with the lock as before. Driver unchanged.

Figures: turnoff bench (100 and 20 mV/ns ramps, triode and saturated on-levels, thresholds on 1 mV/ns ramps, 14 MHz
segments). Passes 1-12 ran on a copy of the bench's deck with only the ramps and thresholds (or only the 14 MHz
segments) on the working tree of branch h_toffB; same circuit, same corners. Delays in ns in the order 100_tri /
20_tri / 100_sat / 20_sat, turn-on lag after them; tt 27 C unless stated.

1. First cut (XT 1/2.5 um at L 0.5, followers 10 um): 1.49 / 2.18 / 0.85 / 2.12, turn-on 1.21. The followers' gates
   loaded n1 (~40 fF): n1 slewed at ~1 V/ns. Fix: followers 4 um, XT 2/5 um: 1.09 / 1.47 / 0.41 / 1.45, turn-on 0.98.
2. Code 0 at -14 / -2.7 / -24 mV (tt / ss / ff). Cause: M1 at 2.5 x M2's width carried a density step made for the
   clamp current of the first cut, and d1 now sits at XT's trip, not at vg (M1's Vds differs from M2's by 0.03 V at ff,
   0.28 V at ss; ~34 mV of threshold per volt of d1). L 2 for the pair or for the sinks: slower, spread unchanged.
   Fix: M1 32 um (density above M2's, which cancels the temperature drift) and MS1 17.85 um: +1 / +3 / 0 mV.
3. ss -40 C, 20 mV/ns: turn-off on the flat 52 mV above the threshold, right after blanking. Cause: the wake kick
   (25 fF from ai to vbn) drove MS2 to ~4 x its current; vg fell to 0.43 V and took ~8 ns to settle, and the fast
   decision node caught the settling error. Fix: kick capacitor 8 fF (16 fF passes ss but loses pol at ff, pass 9).
4. Comparator current 255 uA at 3.8 V, 300 uA at 5.0 V. Causes: XT sat at its trip at all times (127 uA mean, also
   asleep); at 5.0 V AC_x stands 1.7 V above VOUT and the follower passed R1's whole current (64 uA mean). Fixes: XT's
   footer on only while AC_x is above ~1.5 V (awk); the follower limited to ~80 uA awake (XMFL; at 40 uA d1 saturated
   and the ramps took 2.0-2.4 ns); an NMOS from s1 to VOUT gated by AC_x (off within ~1 V of VOUT) returns R1's
   current to VOUT in the saturated case: 138 / 146 uA.
5. pol right in 4 of 6 cycles (code 0 read "early" at -8 mA). Cause: the switch's own turn-off lifts AC_x by ~50 mV
   for ~0.3 ns; the fast decision node followed it inside the polarity window. Fix: a ~10 uA sink from d1 during the
   window (qn & qe); 20 uA read a +2 mA turn-off at ss as "late".
6. Not taken: a second, low-trip inverter driving an NMOS sink onto d1 (more loop gain) oscillated; an NMOS from d1
   gated by n1 (regeneration) leaked at ff 105 C (code 0 +34 mV); 8 fF from drv to d1: 20 mV/ns -0.05 ns, 100 mV/ns
   and turn-on +0.07 ns; XT at L 1 or with a weaker PMOS: slower; NMOS follower 6 um: slower both ways.
7. NOR with its own widths: n1's NMOS 8 um, the lock's 2 um: 20 mV/ns 1.64 -> 1.54 ns, turn-on +0.09 ns.
8. VOUT 2.1 V, ss -40 C: turn-on 10.7 ns. Cause: awk does not rise there (ai stops at VOUT - Vtn), so XT had no
   footer. Fix: a parallel ~20 uA footer from the bias (XTF2): 3.7 ns.
9. Lead capacitor 1.25 -> 1.4 pF: 20 mV/ns -0.15 ns; 1.49 pF still measured at ss, 1.57 pF lost the thresholds at
   ss -40 C (the turn-on step held through blanking). Kept 1.4 pF.
10. With no bias current (bias input open) the switch turned on and stayed on (reverse current). Cause: the NMOS
    follower from VOUT pulled d1 up to XT's trip with no sink under it. Fix: NMOS follower removed (d1 falls to ~0
    while off; no dl pulse with the bias input open); a clamp from VOUT gated by the 5 uA mirror's node also turned
    the switch on. Turn-on +0.2 ns; the 15 uA it drew paid for XT at 2/5 um: 0.86 / 1.00 / 0.46 / 1.35, turn-on 1.50.
11. Driver: the on-level switch's gate driver XIBP 14 -> 28 um gave turn-on -0.05 ns, but the pull-up and the
    on-level switch then conduct together for longer (5.4 -> 6.9 pC an edge, 10 -> 16.5 mA peak, 100 mV/ns case): not
    taken. The driver is the first cut's.

Result (comparator 78 transistors, was 75; driver unchanged). Runs: `signoff sim signoff/maprex.toml turnoff --corner
C [--at vo=2.1]` on commit 00cdf1a; "before" on 4954524.

| figure | tt before / after | ss -40 before / after | ff 105 before / after | ss, VOUT 2.1 V before / after | budget |
|---|---|---|---|---|---|
| toff_ns_100_tri | 1.40 / 0.86 | 0.97 / 0.65 | 1.94 / 1.08 | 2.68 / 2.76 | 1.5 tt, 2.0 |
| toff_ns_20_tri | 2.78 / 1.00 | 2.05 / 1.00 | 2.79 / 1.22 | 3.31 / 3.67 | same |
| toff_ns_100_sat | 1.94 / 0.46 | 1.52 / -0.24 | 2.35 / 0.90 | (not meaningful) | same |
| toff_ns_20_sat | 3.23 / 1.35 | 3.13 / 0.64 | 3.43 / 1.70 | (not meaningful) | same |
| ton_ns | 1.72 / 1.50 | 1.34 / 1.23 | 2.13 / 1.78 | 2.59 / 3.68 | 1.0 tt, 2.0 |
| adv0 / adv15 / lsb (mV) | -1.4 / 181 / 12.8 -> 1.6 / 175 / 12.1 | 1.1 / 191 / 13.4 -> 3.2 / 184 / 12.8 | 0.0 / 173 / 12.0 -> 0.9 / 164 / 11.4 | 8.7 / 176 / 12.1 -> 30.8 / 195 / 11.7 | +-10 / >=150 / <=15 |
| dl pulses min / max | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 / 1 -> 1 / 1 | 1 |
| pol right (14 MHz, 3.8 V) | 6 / 6 -> 6 / 6 | 6 / 6 -> 6 / 6 | 6 / 6 -> 6 / 6 | 6 / 6 -> 4 / 6 | 6 |
| icmp_ua | 148.6 / 128.4 | 148.8 / 127.8 | 138.7 / 120.4 | 94.1 / 74.8 | <= 150 |

Bias duty (tt, the bench's 14 MHz segments): the bias is awake (vbn above 1.0 V) 36 % of the cycle at 3.8 V, 32 % at
5.0 V; XT's footer follows AC_x above ~1.5 V. Largest |Vgs| on the new devices 3.7 V (MFP, XTN at 5.0 V) and 4.2 V
(the shunt, AC_x below ground): within 5.5 V (R11).

Open: the turn-on lag at tt (1.50 ns against 1.0): ~0.6 ns from the crossing to drv (d1 recharges from ~0 V, XT
pulls n1 down) and ~0.77 ns in the driver, whose faster gate drive lengthens the overlap of pull-up and on-level
switch (pass 11). At VOUT 2.1 V, ss, the comparator works (one decision a cycle) but code 0 sits at +31 mV and
turn-on takes 3.7 ns: XT's trip (~1 V) no longer sits at vg, and only the small bias footer acts; pol reads the
+3 mA code-15 turn-offs there as "late". The thresholds at ss depend on the lead capacitor (1.57 pF failed) and the
wake kick (25 fF failed) with ~10 % and ~50 % margin.

Whole circuit, one run (`signoff sim signoff/maprex.toml eff --corner tt --at amp=3.8`, working tree of branch h_toffB
at 00cdf1a): efficiency 85.1 % (85.7 % before), reverse charge 2.80 % (2.9 %), codes settle at 9 / 9 in 17 cycles,
turn-on lag 1.84 ns; of the 8 mismatch samples, sample 3 settled its codes only at 2.29 us, leaving 9 whole cycles
(10 needed), so trim_range_mismatch was not measured. Not iterated.
