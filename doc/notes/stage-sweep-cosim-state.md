# Stage block deck: a vcl sweep in one deck kept the trim codes of the previous point

Cause: the sweep ran `reset` and a new transient for each vcl; the d_cosim instance keeps its state across
`reset`, so every point after the first started with the codes where the last one ended (the mean current at 3.8 V,
14 MHz fell from 5.1 to 1.1 mA between vcl 1.9 and 2.2 V, against 16.2 mA for vcl 2.2 V run alone).
Fix: one vcl point per run of the block deck (benches/blocks/onlevel_stage.sp takes vclv as a parameter).
