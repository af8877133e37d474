* Maprex core: the block that is drawn. Comparator A/B with their drivers, and the error amplifier.
*
* Channel A decides on AC1 against VOUT and drives switch A; channel B likewise on AC2. The control blocks run
* from vctl (the control supply: the top ties it to VOUT, the benches through a 0 V probe), the drivers from
* VOUT and from the well of their switch. inpa/inpb come from AC1/AC2 and inna/innb are Kelvin taps of VOUT, each
* brought out as a port of its own so that the top level can probe the current that enters the comparators
* there (review case: control current through the comparator inputs).
.subckt core inpa inna inpb innb vout vctl vref vddl gnd act ib_ca ib_cb ib_ea wa wb ga gb
+ ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 pola polb dla dlb
xcmpa inpa inna vctl gnd ib_ca act ca0 ca1 ca2 ca3 vddl drva pola dla comparator
xcmpb inpb innb vctl gnd ib_cb act cb0 cb1 cb2 cb3 vddl drvb polb dlb comparator
xdrva drva ga wa vcl vout gnd driver
xdrvb drvb gb wb vcl vout gnd driver
xea vctl gnd vref ib_ea act vcl erramp
.ends core
