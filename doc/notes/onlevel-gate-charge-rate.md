# On-level: the gate's charge per cycle outran the level diode's sink

Cause: each turn-on dumps the switch gate's charge (~8 pF x Vsg) into vgl; at 14 MHz that is ~0.3 mA, more than
the level diode's sink (10 Iref ~0.18 mA at the top), so vgl rose until the dump balanced the sink: Vsg ~2.0 V at
the top of vcl, 18 mA at 3.8 V, 14 MHz, where the stage needs ~3 V for 25 mA (stage bench, tt).
Fix: a full-drive sink XMG fed by the part of Iv above a threshold current (35 k resistor under an NMOS diode):
vgl falls toward 0 over vcl 2.25-2.4 V; 25.0 mA at the top at 3.8 V, 14 MHz.
