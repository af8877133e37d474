# On-level: the booster let vgl sit above the replica level at low currents

Cause: the sense follower (40 um into 5 k) had to carry ~150 uA before the booster's NMOS turned on; at Iref ~1 uA
that needs vgl ~0.2 V above the replica, so the switch's Vsg was ~0.9 V and nothing conducted below vcl ~1.5 V
(3.8 V, 14 MHz, vcl 1.3 V: -0.35 mA; stage block deck, tt).
Fix: follower 100 um into 20 k (booster on from ~60 uA, ~5 ns release) with its shift device at the same density:
vgl within ~0.1 V of the replica during conduction.
