# Turn-off path: a regenerative decision stage armed at the end of blanking (attempts)

Aim (Architecture, section 1, "Turn-off path"; design review R4, R14, R15): replace the continuous reading of
the gain node (MR, its clamp and the clamp's replica) by a cross-coupled pair that compares M1's branch with a
reference branch and is armed at qd, so that a few mV of overdrive resolve by regeneration. Input pair, lead
capacitor and code DAC kept. Instead of a balanced reset, the stage is held as a plain comparison until qd (the
tail is taken from the reference node b) and armed at qd (the tail then flows through the pair, in the on state
out of b as before), so arming itself does not decide. Runs: `signoff sim signoff/maprex.toml turnoff --corner C
[--at vo=2.1]` on the working tree of branch h_toffA (pass labels r1-r29, runs not kept); node timings, branch
currents and the awake fraction from copies of the same deck with internal nodes saved.

## Passes

1. r1-r4, reference branch M3 (a copy of M1 at 1.5-2x, fed from inn) less a fixed tail, M1's cascode limited by
   a replica gate. The cascode limit also clipped M3 (a = b while on); with M3 in the switch's well its ~100 um
   gate carried w's turn-on edge onto the pair's gate (vg 1.5 -> 0.95 V for ~5 ns). With M3 on its own well the
   reference (2 x I0 less a bias-derived tail) still did not follow vg: codes 12 and 15 tripped 240-290 mV high,
   the others at the end of blanking; 244-287 uA. Fix: reference taken from the bias (PMOS mirror of vbn), no M3.
2. r5, the mirror's diode node was named pb, already the polarity stack's node: 700 uA in the mirror. Renamed pbr.
3. r5-r9, the armed stage does not trip where the plain comparison does: once the tail is steered, the on state
   folds at the reference less the latch's hold H (12-27 uA, set by the pair's gm against the loads'), not at the
   reference less the tail; with a tail above the reference, b collapsed and the latch stopped regenerating
   (r8, 5.9 ns at 100 mV/ns). Fix: reference = tail + ~25 uA, centred on code 0 by the mirror ratio.
4. r10-r12, turn-on 2.5 ns: the reference mirror followed vbn's wake overshoot (2-3.5x for ~5 ns) and the n1
   pull-up was taken from it; M1's cascode drain had to slew ~2.5 V before a moved. Fix: n1 pull-up 5 uA from the
   bias diode, no cascode, a pull-down of twice d1's current only while off: turn-on 1.49 ns (comparator 0.72).
5. r13-r18, n1 rose 1.1 ns after the flip: a 40 uA tail, a mirror gate of 36 fF and n1 of ~43 fF; a
   high-impedance tap node needed ~1 V of swing before its PMOS conducted (the old d1/MR problem again). Fix: tail
   60-80 uA, a tap taking 3/5 of it into a PMOS diode, n1 driven 8x (~180 uA, n1 up ~0.5 ns after the flip).
6. r19-r22, 188 / 211 uA (3.8 / 5.0 V): the tap's mirror conducted after turn-off, the fast pull-down ran on the
   AC node's rise after turn-off, and M1 was unlimited while saturated (96 uA average at 5.0 V). Fix: mirror cut
   by qn, fast pull-down enabled by rcn and ens, 6 kohm under each load diode (M1 leaves saturation near 200 uA):
   146 / 168 uA. Cost: d1's time constant (~0.35 ns), the stage trips ~0.5 ns later at 100 mV/ns.
7. r22, two dl pulses at codes 8 and 15: the fast pull-down (then enabled by qn) pulled n1 back while ens was
   still high (drv rebounded to 1.06 V); and with the mirror cut, n1 was held by 5 uA only and still at ~0.8 V
   when the lock released at AC_x < 1.5 V: a false turn-on with AC_x at -0.8 V. Fix: pull-down enabled by rcn and
   ens, n1 pulled up while locked after the polarity window (ens and qd low): 1 pulse, pol 6 of 6.
8. Not taken: a bypass NMOS across the 6 kohm (r23: M1 back to 70 uA at 5.0 V, adv0 +43 mV); 10 kohm (r27:
   2.71 / 2.75 / 2.65 / 2.43 ns, 159 uA); a smaller tail and mirror (r29: 123 / 162 uA, slower, adv0 -20 mV); M1
   back at ~100 uA with an 80 uA tail (r25: 1.81 / 2.98 / 1.01 / 2.47 ns, turn-on 1.25 ns, adv0 +39 mV, 213 / 257 uA).
9. Driver turn-on (lean comparator, node deck): XIBP 14 -> 28 um, drv -> gate 0.77 -> 0.71 ns; with XI3N 12 -> 20
   um 0.63 ns but drv 0.03 ns later (1.72 -> 1.61 ns in all). Not taken: MUP is still on at turn-on on this deck
   (pg kicked to 2.75 V with w at 4.2 V, its keeper takes ~0.5 ns), and the overlap charge of MUP and MDN grew from
   6.0 to 7.7 pC per turn-on.

## Result (comparator 82 transistors against 75; driver unchanged)

Lean = commit 4954524; regenerative = the circuit of this attempt (branch h_toffA at f2220ec; not kept in the project). Delays in ns (100_tri / 20_tri /
100_sat / 20_sat, turn-on), offsets in mV (adv0 / adv15 / LSB max), current in uA (max of 3.8 and 5.0 V).

| corner | lean | regenerative | budget |
|---|---|---|---|
| tt 27 | 1.40 / 2.78 / 1.94 / 3.23, 1.72; -1.4 / 181 / 12.8; 148.6 | 2.38 / 2.65 / 1.90 / 2.20, 1.57; +3.2 / 175 / 12.0; 172.0 | 1.5, 1.0; +-10 / >=150 / <=15; 150 |
| ss -40 | 0.97 / 2.05 / 1.52 / 3.13, 1.34; +1.1 / 191 / 13.4; 148.8 | 1.90 / 2.04 / 1.37 / 1.27, 1.45; -18.1 / 162 / 12.7; 166.4 | 2.0, 2.0 |
| ff 105 | 1.94 / 2.79 / 2.35 / 3.43, 2.13; -0.0 / 173 / 12.0; 138.7 | 2.82 / 3.18 / 2.50 / 3.03, 1.73; +22.6 / 185 / 11.3; 169.7 | 2.0, 2.0 |
| ss -40, VOUT 2.1 | 2.68 / 3.31 / -, -, 2.59; +8.7 / 176 / 12.1; 94.1 | 4.41 / 5.81 / -, -, 2.73; -55 / code 15 not found; 111.4 | |

Both: one dl pulse per cycle and pol right in 6 of 6 cycles at tt, ss, ff and ss at 2.1 V. The saturated
cases at 2.1 V are not meaningful (the deck's on-level), and the regenerative 2.1 V delays use the deck's
fallback threshold (code 15 found no trip). Bias awake 37 % of the 14 MHz period at 3.8 V and at 5.0 V (vbn above
0.97 V; lean 36 % / 35 %); comparator current by branch at 5.0 V: M1 58, reference 46 (of which tail 32), pair
bias 13, reference bias 10, DAC 9 uA. R11: d1 reaches 4.3 V with AC_x at 5.0 V (the deck's highest); with AC_x
near 7 V it would pass 5.5 V on the NMOS gates on d1 (XMXB, XMOA, XMOS): open, not checked.

Cause of the misses: (a) the armed trip is the reference less the latch's hold, and the hold follows the pair's
gm against the loads', so code 0 moves -18 / +3 / +23 mV over ss / tt / ff; (b) the load diodes must stay low
(M1's headroom at 2.1 V) and carry M1's current, so d1 has ~50 fF on a few kohm (0.3-0.4 ns) and the
regeneration needs a 60 uA tail to be faster than the lean stage; (c) M1 must be limited while saturated and a
series limit slows d1; (d) converting the ground-referenced latch to n1 costs a mirror stage (~0.5 ns). Faster at
20 mV/ns and saturated (tt 20_sat 3.23 -> 2.20 ns, ss 3.13 -> 1.27 ns), slower at 100 mV/ns triode (tt 1.40 ->
2.38 ns), over the comparator's current share at every corner (166-172 uA at 5.0 V). Not a replacement for the
lean stage as it stands.

Whole circuit, one run (`signoff sim signoff/maprex.toml eff --corner tt --at amp=3.8`, 3.8 V, 14 MHz, 20 mA,
this circuit): efficiency 85.8 %, reverse charge 4.16 % (lean circuit: 85.7 % and
2.9 %, not rerun in this pass), both codes railed at 15 (trim range 0 codes), a cycle with no dl pulse
(dl_pulses_min 0), turn-on lag 1.67 ns (max 2.28); mismatch sample 6 of 8 stopped at 9.9 ns on a logic
bridge node ('Timestep too small', b.xdut.xlogic.bcb3#branch). Not iterated.

Outcome: the current-mode stage tried beside it (note "Turn-off comparator, current-mode decision stage: attempts") met the
turn-off rows at tt within the current share and was kept; this circuit was not merged.
