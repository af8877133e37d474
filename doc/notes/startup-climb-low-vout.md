# Start-up: after the hand-over at ~2.3 V the output climbs slowly (6 MHz) or not at all (14 MHz)

Seen: startup bench at tt 3.8 V, 10 mA (sign-off run on a clean clone of 7b42dd9, and a rerun with vcl, the target,
the on-level's d1 and fb saved): 6 us after the release VLOAD is at 2.77 V at 6 MHz and 2.14 V at 14 MHz; the
climb rows of the project's own (peak, overshoot) are therefore not printed at 3.8 V either.
Cause, from the saved nodes at 14 MHz:
- The error amplifier does its part: its target relaxes from the divided VOUT towards VREF (soft start, ~6 us) and
  vcl rises to its ceiling, which scales with VOUT (d5 + Vsg: ~2.03 V at VOUT 2.2 V).
- The on-level is starved at low VOUT. Its V-I converter hangs from a PMOS mirror diode on VOUT (XMP1, w=4 l=2):
  at VOUT 2.2 V that diode's Vsg takes ~1.48 V already at a few uA, d1 sits at ~0.72 V, and neither segment above
  vcl ~1.2 V gets its headroom (the steep one needs d1 >= ~1.5 V). Static deck (w = VOUT + 0.3 V, tt): the switch's
  Vsg tops out at 1.50 V at VOUT 2.2 V and 1.79 V at 2.6 V, against full drive at 3.3 V.
- In active mode the well follows max(AC, VOUT), so the body diodes no longer carry the passive current; with the
  channel held at Vsg ~1.3 V (peaks of 35-40 mA, reverse peaks of 9-12 mA from the late turn-off at low VOUT) the
  mean current stays below the 10 mA load and VOUT sags from 2.33 to 2.13 V over 6 us at 14 MHz.
- At 6 MHz the stage keeps up and VOUT follows the soft-started target (~0.1 V/us); 3.3 V would come ~15 us after
  the release.
Attempt 1: XMP1-XMP3 ten times wider (w=40 l=2): static Vsg at VOUT 2.2 V up to 1.83 V; in the startup bench
(tt, 3.8 V) VLOAD 6 us after the release 2.30 V at 14 MHz (2.14 before, now rising at ~40 mV/us) and 2.77 V at
6 MHz (unchanged). It also steepens the law's top at 3.3 V (Vsg 2.30 V instead of 2.14 V at vcl 2.2 V), which
moves every operating point; not kept.
Attempt 2: XMP1-XMP3 with source and body on the well w instead of VOUT (w >= VOUT, and higher while the switch
conducts). Static (w = VOUT + 0.3 V): Vsg up to 1.66 V at VOUT 2.2 V, the law at 3.3 V within 0.03 V of the present
one. Startup bench (tt, 3.8 V, 5.3 us after the release): VLOAD holds at 2.22 V at 14 MHz (no sag, no climb) and
ends at 2.69 V at 6 MHz; the switch's Vsg in the run stays at 1.31-1.32 V against ~1.6 V static, so a second limit
sits in the on-level's dynamics (level diode at 2 Iref, the 40 pF reservoir to w, the booster) at low VOUT. Not kept.
Block deck (benches/blocks/onlevel_stage.sp with VOUT held at 2.2 V and vcl at 2.0 V, tt, 3.8 V, 14 MHz, codes 15, the
on-level's nodes saved): d1 stays at 0.73-0.74 V all cycle (XMP1 takes 1.46 V of the 2.2 V), the level diode's Vsg
(w - vgl) is 1.17-1.20 V, the switch conducts 4-21 mA; the amplitude sense fb sits at 1.03-1.06 V, because w swings
~1.6 V above VOUT here as it does at 5.0 V in regulation, so XMFS also holds the full-drive sink off (d3 <= 0.21 V).
Both limits act at low VOUT: the starved V-I and the amplitude sense that reads the start-up swing as a high amplitude.
Next: an on-level whose V-I converter works from VOUT 2.1 V (R9), e.g. the sum current mirrored by an NMOS pair into
a PMOS mirror on w instead of a PMOS diode on VOUT, an amplitude sense referred to the regulated level rather than
to VOUT (or released while the soft-start target is below VREF), and an error-amplifier ceiling that does not fall
with VOUT while the soft-start target is below VREF; a faster soft start once the stage can follow it.
