* erramp -- folded-cascode error amplifier with type-II output network (Maprex)
* Ports: vout (supply and the sensed rail), gnd, vref (1.2 V), ibias (sinks 5 uA into the bias block),
* en (0/vout: low = passive, vcl pulled to vout = full drive; high = regulate), vcl (~0.1 V .. ~vout-0.15 V at 1 pF).
* Sense: vs = vout*4/11 (= 1.2 V at 3.3 V), 11 equal res_high_po units (7 over 4) for ratio accuracy.
* Polarity: NMOS pair, vref on the side that folds into the diode of the bottom mirror, vs on the side of
* vcl, so vcl RISES when vout < 3.3 V. With vout far below target (start-up, 2.1 V at ss -40 C) vs < vref,
* the whole tail sits on the vref side and vcl goes to its top.
* Folded cascode: top sources 7.5 uA each, tail 7.5 uA: each cascode branch carries 3.75 uA at balance.
* gm_EA (at vs) ~71 uA/V tt (26 uA/V seen from vout, x4/11). Both sides cascoded: DC gain ~78 dB from vs,
* ~69 dB from vout.
* Type II on vcl: Rz = 200 kohm in series with Cc = 10 pF to gnd: zero ~95 kHz (measured); above it
* the gain from vs is gm_EA*Rz ~14 (lead tunes Rz in the loop bench: gm_EA*Rz = 7..70 over the stage).
.subckt erramp vout gnd vref ibias en vcl
* ---- sense divider: 11 x 100 kohm (R = 963 + 997*L ohm, w = 0.35) -> 3.0 uA at 3.3 V ----
XRD1  vout d1  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 1 of 7 (top)
XRD2  d1   d2  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD3  d2   d3  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD4  d3   d4  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD5  d4   d5  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD6  d5   d6  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD7  d6   vs  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 7 of 7
XRD8  vs   d8  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 1 of 4 (bottom)
XRD9  d8   d9  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD10 d9   d10 gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $
XRD11 d10  gnd gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 4 of 4
* ---- bias ----
XMPB ibias ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 $ bias diode, 5 uA; wide PMOS family: low Vdsat
XMB1 nbn   ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 $ 1/2 -> 2.5 uA into the NMOS reference
XMBN nbn   nbn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ NMOS reference diode (own branch)
XMB2 vnc   ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 $ 1/4 -> 1.25 uA
XMVN vnc   vnc   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 $ weak diode: vnc = Vgs + ~0.35 V (XMM Vds ~0.3 V) for the NMOS cascodes
XMB3 vpc   nbn   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 $ 1/2 of XMBN -> 1.25 uA
XMVP vpc   vpc   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 $ weak diode: vpc = vout - Vsg(XMC) - ~0.4 V (XMS in saturation)
* ---- input pair and tail ----
XMT  tl    nbn  gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=3 $ tail 3x XMBN = 7.5 uA; Vds ~0.3 V at ss -40 C
XMA  fa    vref tl   gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 $ input (vref); W/L 40: weak inversion for gm/Id
XMB  fb    vs   tl   gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 $ input (vs); separate instance from XMA
* ---- folded cascode ----
XMS1 fa    ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=6 $ top source 7.5 uA (6 fingers of XMPB's 4 um)
XMS2 fb    ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=6 $ top source 7.5 uA
XMC1 xa    vpc   fa   fa   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 $ PMOS cascode, own well (no body effect): vcl top ~vout-0.4 V
XMC2 vcl   vpc   fb   fb   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 $ PMOS cascode (output side), own well
XMN1 xa    vnc   ya   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 $ NMOS cascode of the mirror diode side
XMN2 vcl   vnc   yb   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 $ NMOS cascode (output side)
XMM1 ya    xa    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ bottom mirror (low-voltage cascode), 3.75 uA; Vds ~0.2 V
XMM2 yb    xa    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ bottom mirror output; vcl min ~Vds + Vdsat(XMN2) ~0.3 V
* ---- type-II network and passive-mode pull-up ----
XRZ  vcl   rz    gnd sky130_fd_pr__res_high_po w=0.35 l=199.8 $ Rz = 200 kohm (l = (Rz - 963)/997 um)
XCC  rz    gnd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70       $ Cc ~10 pF: zero ~80 kHz with Rz
XMEN vcl   en    vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 $ en low: vcl = vout (>> 5 uA of the OTA)
.ends erramp
