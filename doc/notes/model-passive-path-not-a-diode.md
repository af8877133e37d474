# Model bench: the passive path and the low side do not follow the model's laws

Cause: the model takes the passive path from an AC node to VOUT as a diode and the low side as a conductance
k (Vgs - vtn). On transistors (tt, VOUT 2.0 V) the passive path drops 0.23 V at 1 mA and 1.18 V at 64 mA, because the
well selector XS1A conducts into the well beside the drain-well junction and the tie then carries the current to
VOUT. A diode through 1-64 mA fitted none of it. The low side's conductance bends over with its gate voltage, so a
line through 1.5-3.3 V crossed zero at 0.14 V, and the tangent at its steepest point gives 0.84 V.
Fix: both are fitted over the range that the model's cases use. The passive path is fitted at 8-64 mA, the peaks
of the passive climb, with VOUT at 1.5 V (0.49 V at 8 mA, 1.30 V at 64 mA), which gives n of about 15 at tt. The low side's line is taken through 1.2-3.3 V, which gives
vtn = 0.41 V and stays within 22 % of the transistors from 1.2 to 3.3 V (9 % from 1.5 V up). Both are effective values. In active mode
the tie is off and the circuit has no such path to VOUT, so a model that lets this diode conduct while a switch is
off passes current that the transistors do not.
