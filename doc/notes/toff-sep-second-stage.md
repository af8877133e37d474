# Turn-off path "sep": second stage slewing 0.5 V/ns

Cause: the PMOS second stage (gate on the gain node z) pulled its output down with a 20-40 uA mirror; its ~35 fF
output fell at 0.5-0.6 V/ns and took ~2 ns to reach the first path gate's threshold (block deck, tt 27 C,
100 mV/ns). A z-gated NMOS at 1/20 of the PMOS barely changed over z's 0.4 V swing (same result).
Fix: MG2 16x the clamp diode with an NMOS load gated by z (w=1 l=1: ~40 uA on, ~120 uA once z rises), the first
path gate's PMOS widened (threshold up); the stage output now falls at ~1.5 V/ns. Still the slowest stage.
