# Bias: start-up held on in operation

Cause: one 0.42/20 um PMOS pull-up carried 1.3 uA and kept the start-up device on while the core ran.
Fix: three such devices in series (~0.4 uA) against a 2.5 uA sense device; the start-up gate sits at ~24 mV.
