# On-level: the replica chain ran out of headroom at the top of vcl

Cause: vgl = r2 + Vsg(follower) with r2 >= the sink's compliance, so vgl stays above ~1.2 V: Vsg of the switch is at
most ~2.0 V at w = 3.3 V, and 3.8 V, 14 MHz delivered at most 10-15 mA with the behavioural comparators
(benches/blocks/onlevel_stage.sp, tt). Fix (partial): a sink XMG with current I_G(vcl) above vcl ~1.7 V; the gate's
charge per cycle balances it, so the on-level falls continuously to full drive: 17-29 mA at the top at 3.8 V,
14 MHz over the runs (benches/stage.sp, benches/blocks/onlevel_stage.sp), 49 mA at 6 MHz.
Open: at 5.0 V the top of vcl is then full drive too (peaks 0.3-0.7 A), so the ceiling does not bound the peak.
