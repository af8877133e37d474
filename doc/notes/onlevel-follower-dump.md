# On-level: the follower let vgl jump at each turn-on

Cause: the switch gate (~10 pF) dumped its charge into vgl at turn-on while w rose with AC_x; the source follower
(100 um at the replica current) sank it over tens of ns and its gate r2 was bootstrapped, so the on-level Vsg fell
from 1.5 to 1.1 V during conduction: 3.8 V, 14 MHz gave 9 mA at the top of vcl (benches/blocks/onlevel_stage.sp).
Fix: an NMOS booster (XM2) driven by the follower's excess current through 20 k, the follower and its level diode in
wells on w (equal body effect), 0.5 pF from r2 to w so r2 follows w's swing: 12 mA at vcl 1.6 V (was 3 mA).
