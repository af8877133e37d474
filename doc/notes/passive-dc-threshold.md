# Passive bench: the detector's threshold from a .dc sweep was 160 mV low

Cause: the first passive and startup decks took the detector's rising threshold from a .dc sweep of its rail, on
the assumption that each point starts from the last and so follows the lower branch of the hysteresis. The sweep
gave 2.14 V where a slow transient ramp gives 2.30 V (the detector's hysteresis and its 'bias running' gate rest on
states that a DC solution does not hold), which would have overstated threshold_margin by 160 mV.
Fix: a slow transient ramp (0 to 3.3 V in 200 us) of the detector and its bias, with the carrier silenced
(coil_on = 0) and without uic, so the idle bridge costs ~1 s; the main transient follows with alterparam.
