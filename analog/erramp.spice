* erramp: folded-cascode error amplifier, divider inside, type-II network on vcl, soft start and ceiling (Maprex)
.subckt erramp vout gnd vref ibias en vcl
* ---- sense divider: 11 x 100 kohm (R = 963 + 997*L ohm, w = 0.35) -> 3.0 uA at 3.3 V ----
XRD1  vout d1  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 1 of 7 (top)
XRD2  d1   d2  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD3  d2   d3  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD4  d3   d4  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD5  d4   d5  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD6  d5   d6  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD7  d6   vs  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 7 of 7
XRD8  vs   d8  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ unit 1 of 4 (bottom)
XRD9  d8   d9  gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
XRD10 d9   d10 gnd sky130_fd_pr__res_high_po w=0.35 l=99.40 $ as XRD1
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
XMA  fa    vt   tl   gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 $ input (target vt); W/L 40: weak inversion for gm/Id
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
* ---- type-II network ----
XRZ  vcl   rz    gnd sky130_fd_pr__res_high_po w=0.35 l=269.9 $ Rz = 270 kohm (l = (Rz - 963)/997 um): crossover ~0.15-0.7 MHz over stage gains 14-70 mA/V
XCC  rz    gnd   sky130_fd_pr__cap_mim_m3_1 w=100 l=100     $ Cc ~20 pF: zero ~29 kHz with Rz, below fc/5 at the lowest crossover of the light-load points
* ---- entry into active mode: while en is low, vcl and Cc sit on the hold, the stage's need at VOUT ~2.3 V ----
XIEP enb   en    vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 $ en inverter (works from vout 2.1 V, ss -40 C)
XIEN enb   en    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMB4 hq    ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=6 $ ~30 uA: Cc precharged at ~1.5 V/us, as fast as VOUT's passive rise
XMHS hd    en    hq   vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 $ hold source off while en is high: nothing drawn in regulation
XMDH hd    hd    hs   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 $ hold level: 10x copy of the onlevel's linear V-I device at ~40 uA, so the hold is its law at ~4 uA
XRH  hs    gnd   gnd  sky130_fd_pr__res_high_po w=0.35 l=9.06 $ 1/10 of the onlevel's 100 k
XMEN vcl   enb   hd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 $ vcl on the hold while en is low
XMEP vcl   en    hd   vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 $ PMOS half: the hold (~1.5-2.0 V) lies above vout - Vtn at vout 2.3 V
XMZN vcl   enb   rz   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 $ Rz shorted while en is low: Cc charges with vcl, so vcl does not drop to Cc at the release
XMZP vcl   en    rz   vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
* ---- tracking divider (en low only): 11 x 10 kohm, the same 4/11 tap as vs at a tenth of its impedance, so the
* target follows a fast rise of vout before the hand-over (Css on the 255 k of the sense divider lagged ~0.35 us)
XRT1  vout t1  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ unit 1 of 7 (top), 10 k
XRT2  t1   t2  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT3  t2   t3  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT4  t3   t4  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT5  t4   t5  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT6  t5   t6  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT7  t6   vst gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ unit 7 of 7
XRT8  vst  t8  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ unit 1 of 4 (bottom)
XRT9  t8   t9  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT10 t9   t10 gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ as XRT1
XRT11 t10  tb  gnd sky130_fd_pr__res_high_po w=0.35 l=9.06 $ unit 4 of 4
XMTS  tb   enb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 $ on only while en is low (~21 uA at 2.3 V, none in regulation); ~0.3 k: vst ~0.3 % above vs
XTGN vt    enb   vst  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 $ en low: target = the tap, so the OTA is balanced at hand-over
XTGP vt    en    vst  vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 $ (pass gate: the tap 0.76 V at vout 2.1 V)
XRSS  vref  vt    gnd  sky130_fd_pr__res_high_po w=0.35 l=3008  $ soft start: vt relaxes from the tap to vref, tau = Rss*Css ~3.6 us: 3.2 V ~8 us after the hand-over (erramp_softstart, 5.0 V); 3 M: <= 0.15 uA into the tracking tap while en is low (~4 mV)
XCSS vt    gnd   sky130_fd_pr__cap_mim_m3_1 w=24 l=24         $ Css ~1.2 pF (+ ~0.1 pF of XMA's gate)
* ---- ceiling: vcl <= v(d5) + Vsg; d5 = 6/11 vout = 1.8 V, so vcl <= ~2.8 V: past the full-drive end of the onlevel (~2.4 V) ----
XMCL gnd   d5    vcl  vcl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 $ clamp: sinks the OTA's 7.5 uA within ~0.1 V; Cc cannot charge past it
.ends erramp
