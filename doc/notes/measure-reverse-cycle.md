# measure.py: the 5.0 V efficiency run gave no figures

Cause: tools/measure.py refused any settled cycle with more reverse than forward charge as a flipped probe. At 5.0 V
a channel sometimes barely conducts in a cycle (Qf 0.1 pC) and then carries a late-turn-off lobe (Qr 0.3 pC), so the
whole run printed nothing, efficiency included (eff bench, tt, 5.0 V, 14 MHz, 20 mA).
Fix: the refusal now looks at each channel's total over its settled cycles (a flipped probe or a channel that does
not rectify carries more reverse than forward charge in all); a single cycle may give Qr/Qf above 1, and rev_pct
then exceeds 100 % as the definition says (test case sign_flip kept, on the flipped channel).
