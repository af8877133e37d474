* core: the drawn block, comparators, drivers and on-levels of both channels, error amplifier
.subckt core inpa inna inpb innb vout vctl vref vddl gnd act ib_ca ib_cb ib_ea wa wb ga gb
+ ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 pola polb dla dlb
xcmpa inpa inna vctl gnd ib_ca act ca0 ca1 ca2 ca3 vddl drva pola dla wa drvb comparator  $ channel A: AC1 against VOUT (Kelvin tap), input pair in A's well, woken by B's turn-off
xcmpb inpb innb vctl gnd ib_cb act cb0 cb1 cb2 cb3 vddl drvb polb dlb wb drva comparator  $ channel B: AC2, woken by A's turn-off
xdrva drva ga wa vgla vout gnd driver
xdrvb drvb gb wb vglb vout gnd driver
xola wa vcl vout gnd vgla onlevel  $ on-level of switch A from its own well
xolb wb vcl vout gnd vglb onlevel
xea vctl gnd vref ib_ea act vcl erramp
.ends core
