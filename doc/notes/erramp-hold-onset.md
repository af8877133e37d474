# Error amplifier: the hold level sat below the stage's conduction onset

Cause: en low held vcl on a weak-inversion NMOS diode (~0.75 V), below where the transistor stage starts to conduct
(~1.0-1.1 V with the booster's offset), so after act rose vcl had to slew ~0.3 V at 0.375 V/us before either switch
turned on (hand-over row: both gates 1.0 V below their wells within 2 us at 3.8 V).
Fix: the hold diode is a copy of the on-level's linear V-I device and its 100 k at 0.6 uA: vcl held at 1.00 V, a
~15 mA limit (Vsg ~1.15 V), so both switches conduct from the first cycle (benches/blocks/erramp_softstart.sp, tt).
