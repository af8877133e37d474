# On-level: full drive at the top of vcl ran away at 5.0 V

Cause: the full-drive sink (needed for 25 mA at 3.8 V, 14 MHz, where the switch works in triode) also took vgl to 0
at 5.0 V: 330 mA peaks, w up to 10.6 V and the transient stalled 4 cycles after vcl reached its top (stage bench,
5.0 V, 14 MHz, tt). A foldback on the instantaneous w - vout was too slow to undo a vgl already at 0.
Fix: an amplitude gate: a PMOS from w with its gate on vout charges a 1 pF node while w peaks more than ~1 V above
vout (5.0 V: ~1.7 V; 3.8 V: <= 0.65 V) and takes the full-drive sink's input, so at 5.0 V the top stays the level
diode's limit.
