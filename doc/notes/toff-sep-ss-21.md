# Turn-off path "sep": no turn-on at ss -40 C with VOUT = 2.1 V (open)

Observed: with AC_x held 150 mV above VOUT = 2.1 V the gain node z stays at ~1.25 V, the second stage needs it
below ~0.65 V, and drv never rises (block deck with the AC node driven stiffly, ss -40 C, code 0; the full
turn-off deck at 2.1 V found no threshold at any code). At 2.1 V the upper clamp's bias collapses (clamp at
~|Vtp|), and M1's current at +150 mV stays under the 65 uA reference.
Open: the reference current and the clamp levels must scale with VOUT (R9); not yet reworked.
