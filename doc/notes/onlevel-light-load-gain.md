# On-level: the stage gain at light load was a tenth of that at 20 mA

Cause: at 0.5 mA the switches conduct ~12 ns of each half period at a limit of ~15 mA, so the mean current moves
by only ~1/10 of the limit; with a linear V-I law the stage gain was 5-6 mA/V at 0.5 mA against 34-44 mA/V at 5.0 V,
20 mA (benches/loop.sp, tt, 14 MHz): no crossover could sit in 0.3-0.6 MHz at both.
Fix: a differential pair against 0.3 vout adds 3 uA of Iref (30 mA of limit) over ~0.2 V of vcl around 1.0 V, where
the light-load points sit: 17.5 mA/V at 3.8 V, 14 MHz, 0.5 mA and 17.9 at 6 MHz (benches/loop.sp, tt).
