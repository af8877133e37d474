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
