# Comparator turn-off delay: attempts so far (review finding R4: trip-to-off <= 1.5 ns tt)

Limit: the whole circuit needs the turn-off to follow the comparator's threshold within ~1.5 ns (the reverse
current grows at ~100 mA/ns once the current has crossed zero). Figures at tt 27 C, 3.3 V, from the block decks
benches/blocks/comparator.sp and comparator_toff.sp (falling ramps of 10 and 50 mV/ns).

1. First pass (common gate, 4 kohm source resistor, inverter on z): turn-on lag 5.2 ns; turn-off 6.1-6.8 ns after
   its threshold; no switching at ss -40 C, 2.1 V.
2. Second pass (PMOS common-source second stage, clamped z window, smaller devices on z and on the mirror node):
   turn-on 3.1 ns; turn-off regressed at codes 0 and 8 (late by ~11 ns against the current zero).
3. Third pass (second stage 4 um at 30 uA, NAND latch with active-low set/reset, turn-off path 4 gates instead
   of 6): turn-off 4.6-5.1 ns, the same at every code; turn-on 3.4 ns; 117.8 uA.
4. Fourth pass (DAC switched at its foot and its bus precharged, a larger input bypass capacitor; a current-comparator
   loop around the second stage tried and dropped): 2.7-4.3 ns, but two dl pulses a cycle at code 15 with the larger
   bypass; kept without it (the DAC fix alone), i.e. ~4.6-5 ns.
In the whole circuit a fixed 40 uA under the DAC (+145 mV) centres the codes on a trip ~5 ns early; the codes still
rail at 0 where the runs last (sign-off run on a clean clone of 0f95da7). Next: a regenerative decision stage
after z held at its trip in both states, or a different turn-off scheme; this row stays pending until then.

## Revised path (architecture, turn-off path)

Second pass on the lean path (common-gate pair with a lead capacitor, PMOS reader MR of d1, NOR with the lock, two
VOUT-domain stages, capacitive shift onto the 800 um pull-up to the well). Turn-off block deck of the lean path: ramps
at 100 and 20 mV/ns through the code-8 threshold, triode and saturated on-levels, and a 14 MHz run in which the coil
(20 nH) keeps its current on the AC node after turn-off. Delays in ns (100 / 20 mV/ns, triode), tt 27 C unless stated.

1. Lean path as kept, on this deck: 2.43 / 3.55; turn-on 1.84; 139 uA. pol read "late" in every cycle (polarity note).
2. Regenerative NMOS on d1 (gate n1, only while on): 2.45 / 3.52. Dropped.
3. Lead capacitor 0.8 -> 1.25 pF: 2.06 / 2.90. 1.8 pF: 1.84 / 2.38, but ss -40 C lost the code thresholds; 2.45 pF
   over-anticipated (20 mV/ns faster than 100) and lost code 0 at tt; 1.35 pF also lost them at ss. Kept 1.25 pF.
4. Bias woken also by the other channel's turn-off (port wk, ~5 ns pulse) and a set-only polarity window:
   turn-on 1.84 -> 1.65 tt, 1.40 ss; +8 uA. pol right in 6 of 6 cycles after the window fix at ff.
5. d1 clamp's gate from a replica of MR plus one diode, the clamp denser than the diode (d1 rests tens of mV above
   MR's trip instead of ~0.6 V): 1.76 / 2.55 tt, 1.36 / 2.57 ss, 2.35 / 2.80 ff; with a wider clamp and a sparser
   diode 1.60 / 2.69 tt but ss thresholds lost.
6. MR 20 um with a 20 uA keeper (replica scaled): 1.45 / 2.70 tt, 1.15 / 2.98 ss, 1.84 / 2.48 ff.
7. Code 0 retrimmed through M1's sink (19.3 um); the lock sped up (drv rebounded to 0.75 V after turn-off at
   20 mV/ns, lock-race note): the candidate below.
8. Not taken: d1 held at its clamp during blanking (did not save 1.8 pF at ss); NOR at wp 6 or wn 5 and a 36 um
   stage-3 PMOS (at most -0.05 ns turn-off for +0.05-0.1 ns turn-on); a well-referenced low rail for the driver's
   latch (R11; the latch no longer flipped or the saturated on-level weakened, see its note); an NMOS from d1 gated
   by n1 while on (regeneration): 20 mV/ns 2.78 -> 2.30 tt, but code 0 at +61 mV at ss -40 C (turn-off at the end of
   blanking) and +17 mV at ff; with the lead at 0.97 pF ss recovered, but 100 mV/ns rose to 1.61 tt, 2.02 ff.

Candidate (comparator 75 transistors with port wk, driver unchanged 13), same deck:

| figure | tt 27 | ss -40 | ff 105 | ss -40, VOUT 2.1 V | budget |
|---|---|---|---|---|---|
| toff_ns_100_tri | 1.40 | 1.03 | 1.81 | 2.54 | 1.5 / 2.0 / 2.0 |
| toff_ns_20_tri | 2.78 | 2.97 | 2.64 | 3.08 | same |
| toff_ns_100_sat | 1.94 | 1.74 | 2.14 | (not meaningful) | same |
| toff_ns_20_sat | 3.23 | 2.91 | 3.49 | (not meaningful) | same |
| ton_ns | 1.72 | 1.47 | 2.01 | 2.67 | 1 / 2 |
| adv0 / adv15 / lsb max (mV) | -1.3 / 181.4 / 12.8 | -3.0 / 166.3 / 11.9 | 6.3 / 206.4 / 13.9 | 0.1 / 146.1 / 10.5 | +-10 / >=150 / <=15 |
| dl pulses min / max | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 |
| icmp_ua | 148.6 | 148.4 | 139.3 | 96.3 | <= 150 |

The table above comes from the block deck as it stood while the candidate was designed. The sign-off's turnoff bench
(benches/turnoff.sp, `signoff sim signoff/maprex.toml turnoff --corner C`, run on 4954524) gives for the same circuit:

| figure | tt 27 | ss -40 | ff 105 | ss -40, VOUT 2.1 V |
|---|---|---|---|---|
| toff_ns_100_tri / 20_tri | 1.40 / 2.78 | 0.97 / 2.05 | 1.94 / 2.79 | 2.68 / 3.31 |
| toff_ns_100_sat / 20_sat | 1.94 / 3.23 | 1.52 / 3.13 | 2.35 / 3.43 | (not meaningful) |
| ton_ns | 1.72 | 1.34 | 2.13 | 2.59 |
| adv0 / adv15 / lsb max (mV) | -1.4 / 181 / 12.8 | +1.1 / 191 / 13.4 | -0.0 / 173 / 12.0 | +8.7 / 176 / 12.1 |
| icmp_ua | 148.6 | 148.8 | 138.7 | 94.1 |

pol agrees with the sign of the coil current at turn-off in 6 of 6 cycles at tt, ss and ff (3.8 V triode run: late
at code 0, early at 8 and 15; 5.0 V saturated run: late at all three); at VOUT 2.1 V code 8 (+4 mA) reads late.
At tt, 100 mV/ns: crossing -> drv 0.66 ns (n1 at 0.45), drv -> gate at w - 1 V 0.77 ns; at 20 mV/ns the comparator
takes 1.99 ns: d1 must still fall below MR's trip at the slow ramp's growing current. Misses: 20 mV/ns and the
saturated cases at every corner, 100 mV/ns saturated at tt and ff, turn-on at tt (ff 2.01 against 2.0). Next: a decision stage that
needs no overdrive of d1 (a regenerative latch armed at blanking's end), and a driver turn-on path without the
deliberate MDN delay.

## Topology changed (after the eight passes above)

Two decision stages were tried side by side on the same input pair, DAC and lead: a regenerative pair armed at
blanking's end (note "Turn-off path: a regenerative decision stage armed at the end of blanking") and a current-mode
stage after Traff (note "Turn-off comparator, current-mode decision stage: attempts"). The current-mode stage met
every turn-off row at tt, ss and ff within the comparators' current share (turnoff bench on 00cdf1a: 0.86 / 1.00 /
0.46 / 1.35 ns at tt, 128 uA) and was kept; the regenerative one was slower at 100 mV/ns, over the current share and
off code 0 at ss and ff. The turn-on lag (1.50 ns at tt) stays open; its attempts are in the note "Turn-on lag:
attempts".
