# Whole circuit: a late turn-off drove hundreds of mA of reverse current, and ngspice stopped

Cause: the comparator trips ~5 ns before its switch is off (decision ~4 ns plus the driver). With the DAC's zero
near 0 mV, the trim loop stepped down from code 15 (each turn-off after the blanking time was early) until a code
below ~4 no longer tripped at all before the current zero; the switch then stayed on while the tank drove reverse
current at ~100 mA/ns, -0.4 A were interrupted at turn-off, the AC node flew to 7 V and ngspice stopped with
'timestep too small' (eff and regulation at tt, 3.8 V, 14 MHz, ~1.03 us).
Fix (first cut): a fixed 40 uA (~+145 mV) under every code while on (XMD4), which centres the code range on a trip
~5 ns before the current zero. Open: the trip-to-off delay itself (review finding R4 asks <= 1.5 ns tt).
