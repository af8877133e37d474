# Comparator: decisions 3-5 ns slow

Cause: the gain node z swung ~1 V on ~10 uA of imbalance (the 4 kohm source resistor absorbed most of the
overdrive, effective gm ~100 uS), so turn-on lagged the crossing by 5.2 ns (first pass) and turn-off lagged its
threshold by 30-80 mV at slow ramps. Fix so far: a PMOS common-source second stage, a clamped z window, smaller
devices on z and on the mirror node (3.1 ns turn-on at tt). Open: see signoff/pending.
