# Bridge: the well selector leaked VOUT into AC_x while AC_x was low

Cause: XS1 (AC_x -> well, gated by vsel) sat at |Vtp| + 50 mV with the well on VOUT, so it conducted from the well
into AC_x whenever AC_x was low, and XS2 refilled the well from VOUT: 1.7 mA drawn from VOUT with both switches off
(wells 0.2 V below VOUT), which also cut the full-drive output at 3.8 V, 14 MHz from 33 to 21 mA.
Bench: benches/blocks/onlevel_stage.sp (vcl = 0, 3.8 V, 14 MHz, tt). Fix: the vsel diode XSD made 200/0.5 um (1/400
of XS1's current density), so XS1 rests ~0.2 V below threshold: 0.2 mA drawn at vcl = 0 (benches/stage.sp).
