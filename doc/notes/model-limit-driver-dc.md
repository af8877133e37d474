# Model bench: the current limit read zero through the driver

Cause: the first limit deck drove switch A through its driver with drv held high and swept vcl in a DC analysis.
The driver's pull-up is switched through a coupling capacitor, so at DC its keeper latch may settle either way, and
here it held the gate at the well. The switch carried 4 pA at every vcl (tt).
Fix: the limit deck ties the switch's gate to the on-level rail vgl, as the driver does while it is on and as
benches/blocks/onlevel_dc.sp does. The driver is kept for the gate-charge deck, whose transient sets its state.
