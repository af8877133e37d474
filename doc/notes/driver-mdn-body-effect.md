# Driver: NMOS pull-down could not reach the limited gate level

Cause: with the gate-low rail VGL near 2 V the pull-down NMOS had Vgs ~1 V against a body-raised Vt > 1.3 V.
Fix: a PMOS pull-down (MDP) in parallel for VGL > |Vtp|; the NMOS (MDN) serves full drive (VGL = 0).
