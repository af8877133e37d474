* bias: beta multiplier, 4 x 5 uA sinks, self-disabling start-up
.subckt bias vout gnd ib_ca ib_cb ib_ea ib_det
* ---- core ----
XM1  vn vn gnd gnd   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1  $ unit NMOS diode; L=8: ro and match to the outputs
XM2  vp vn sb gnd    sky130_fd_pr__nfet_g5v0d10v5 w=64 l=8 nf=8 $ K = 8 units of XM1 (common centroid with XM1)
XRB  sb gnd gnd      sky130_fd_pr__res_high_po w=0.35 l=50      $ ~51 kohm (325 ohm/sq + heads): I = dVgs/RB ~2.5 uA
XM3  vp vp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1  $ PMOS diode of branch B; Vsg ~1.1 V tt, ~1.3 V ss
XM4  vn vp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1  $ 1:1 mirror into branch A; L=8 for supply rejection
* ---- start-up (switches itself off) ----
XMSP1 sp1 gnd vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 $ weak pull-up of su, three in series:
XMSP2 sp2 gnd sp1 vout  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 $ ~0.4 uA at 3.3 V, needs no bias current
XMSP3 su  gnd sp2 vout  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 $ (the only static cost of the start-up)
XMSS su vn gnd gnd   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1  $ core-running sense: 1 unit (~2.5 uA) >> pull-up
XMSK vn su gnd gnd   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 $ off-state clamp of vn; weak, XMSU overrides it
XMSU vp su gnd gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1  $ START-UP DEVICE: pulls vp low while the core is off
* ---- outputs: 2 units each -> 5 uA ----
XMOA ib_ca  vn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 $ 2 units of XM1; Vdsat ~0.15 V < 0.5 V
XMOB ib_cb  vn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 $ 2 units
XMOE ib_ea  vn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 $ 2 units
XMOD ib_det vn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 $ 2 units
.ends bias
