# Cold start on transistors: vcl at the hand-over, and the stage at VOUT 2.1-2.5 V

Seen: the coldstart bench (`signoff sim signoff/maprex.toml coldstart --corner C --at amp=3.8 --at fc=F --at
iload=10e-3`) on 7dedbaf, the circuit before this note's change. ss 6 MHz: act first rises at 24.69 us, changes
6 more times and VLOAD is at 2.22 V at 40 us. tt 14 MHz: act rises at 8.29 us, falls at 13.14 us, rises again at
14.08 us, and VLOAD reaches 3.2 V at 30.3 us.

Cause at tt (vcl saved): the hold fed 0.6 uA into Cc (~20 pF behind Rz), so after the real passive rise vcl sat at
0.28 V when act rose, not at its 1.0 V hold. The error amplifier then raised vcl at ~0.5 V/us while VOUT sagged
from 2.33 to 2.10 V (13.1 us) and the detector fell back. In passive mode the hold pulled vcl back down, Cc kept
~1.9 V, and the second hand-over climbed. A diagnostic copy with vcl and Cc held at min(1.6 V, VOUT - 0.3 V) by an
ideal source until the release gave no fall-back and 3.2 V at 21.4 us.

Cause at ss (vcl, Cc, the target, the switch currents saved; block decks of the stage with VOUT held): vcl's level
is not the limit. With vcl and Cc held at 2.1 V until the release (ideal source, carrier at full amplitude), switch
A carried 1.8 mA on average at VOUT 2.32 V, less as VOUT fell, and the detector fell back every ~6 us. With VOUT held
at 2.2 / 2.35 / 2.5 V the stage gives ~0 / 5 / 9 mA at 6 MHz and ~0 / 1.3 / 7.8 mA at 14 MHz for any vcl from 1.6
to 2.5 V. One cycle (VOUT 2.35 V, vcl 2.1 V, 6 MHz): at turn-on the gate's charge lifts vgl by ~0.25 V, the level
diode (a few uA into the 40 pF reservoir) cannot pull it back within the cycle, and the booster holds vgl only near
its reference r1 + 0.1 V, with r1 ~1.38 V below w because the reference chain (two PMOS diodes over an NMOS sink)
has no compliance at w ~2.35 V (r2 at 0.05-0.25 V). The switch's Vsg stays at 1.2-1.3 V against |Vtp| ~1.15 V at
-40 C; statically the same on-level gives 1.47-1.59 V, limited by the V-I mirror's diode on VOUT.

Cause at ff 6 MHz (after fix 1): act rises at 21.7 us, no fall-back, but VOUT stays at 2.28-2.31 V until 40 us with
vcl at its ceiling (~2.1 V): the switch in current limit collapses each cycle (the pull-up turns itself on as the
well rises, review finding R25) and AC flies to ~5.05 V, so the stage just carries the load.

Fix 1 (error amplifier's hold): while en is low a ~40 uA source precharges vcl and Cc together (Rz shorted by a
pass gate) onto a hold clamp that is a 10x copy of the on-level's linear V-I device on 10 kohm: the V-I law at ~4 uA,
~1.6 V at every corner (block deck, VOUT 3.0 V: 1.68 / 1.65 / 1.61 V at ss / tt / ff), reached within ~1-2 us of
the bias starting. Cold start with it: tt 14 MHz 22.4 us, tt 6 MHz 37.1 us, ff 14 MHz 16.7 us, no mode change;
ss 6 MHz still never (6 changes); ff 6 MHz stays at 2.28 V (above). Startup bench at tt: 3.8 V 14 MHz hand-over
0.15 us, no change; 5.0 V 14 MHz 0.33 us and no change within 5 us (0.97 us and 2 changes before), with switch peaks
of 126-163 mA over its first 4 us against 113-141 mA before (the 5.0 V entry collapses as before, R25).
