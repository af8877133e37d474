# Turn-off driver (lean): the well-domain keeper latch started half-way

Cause: the pull-up's gate pg is set by the coupling capacitor and kept by a latch in the well domain; at the
operating point the latch has no defined state (the capacitor is open in DC), ngspice found the metastable point and
the switch gate sat 0.14 V below its well with ~6 mA flowing from the well through the output stage.
Fix: an NMOS from pg to ground driven by the off-state node n3 of the VOUT domain: pg is low (pull-up on) from DC
whenever the switch is off, and the NMOS starts pulling one stage before the capacitor edge. Bench: turn-off block
deck, first 20 ns (switch gate against its well with drv low).
