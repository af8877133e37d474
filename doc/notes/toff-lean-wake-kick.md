# Turn-off comparator (lean): the bias woke too late for a 1 ns turn-on

Cause: the input stage wakes when AC_x passes ~1.5 V (about 1.8 ns before it crosses VOUT at 1 V/ns), but the bias
diode node vbn, loaded by every sink gate (~0.2 pF) and fed 10 uA, needs ~2 ns to settle: at turn-on the sinks and
MR's pull-down ran at part of their current, and the turn-on lag was 2.2 ns at tt. Fix: 25 fF from the wake sensor's
node ai to vbn, which lifts vbn with the wake edge: turn-on lag 1.8 ns tt, 1.6 ns ss. 50 fF gave 1.5 ns at tt but
kicked vbn and the pair's gate hard enough at ff 105 C that the switch turned off right after blanking.
Bench: turn-off block deck, turn-on edge at 1 V/ns (tt, ss, ff).
