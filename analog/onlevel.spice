* onlevel: on-level rail vgl = w - Vsg of a 1/10000 replica of the high-side switch at Iref(vcl) (Maprex)
.subckt onlevel w vcl vout gnd vgl
* ---- vcl -> current: Iv = (vcl - Vgs)/Rs in the vout domain, mirrored x4 into the replica chain ----
XMI  d1  vcl  ri   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2     $ V-I device; gate is the whole load on vcl (~10 fF)
XRS  ri  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=200        $ Rs ~200 k: Iv 0..3 uA over vcl ~0.9..1.6 V, linear (stage gain flat)
XMP1 d1  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2     $ mirror diode; L=2 for matching at 10 nA..3 uA
XMP2 d2  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2     $ 1:1 copy
XMN1 d2  d2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2     $ NMOS diode
XMN2 r2  d2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 $ x4 sink at r2: Iref = 4 Iv, compliance ~0.2 V leaves the chain its headroom
* ---- replica chain from w: MR1 sets the on-level, MR2 shifts it down by the follower's Vsg ----
XMR1 r1  r1   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 $ replica: switch 5000/0.5 -> N = 10000, Iref 12 uA = 120 mA limit
XMR2 r2  r2   r1   w    sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 $ copy of MF at equal density; well on w as MF's: same Vsb (= Vsg of the replica), no well cap on r1
XCR2 r2  w    sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ ~0.5 pF: r2 follows w's swing (5 V peaks) at once, so the follower does not chase a lagging r2
XRLK w   r2   gnd  sky130_fd_pr__res_high_po w=0.35 l=2000       $ ~2 M: Iref = 0 puts r2 on w, so vgl = w (switch truly off)
* ---- follower: sinks the switch gate's charge, biased by a copy of the replica current ----
XMB  vgl r1   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 $ follower bias = replica current (static draw ~2 Iref from w)
XMF  x   r2   vgl  w    sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=201 ps=201 $ source follower; its current above ~40 uA lifts x
XRX  x   gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=20         $ 20 k: x stays below Vtn at the static follower current (M2 off)
XM2  vgl x    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=201 ps=201 $ booster: sinks the gate's charge at turn-on (tens of mA), off at rest
XRPU w   vgl  gnd  sky130_fd_pr__res_high_po w=0.35 l=2000       $ ~2 M: holds vgl on w at the bottom of vcl (follower off)
XCGL vgl w    sky130_fd_pr__cap_mim_m3_1 w=140 l=140            $ ~40 pF reservoir to w: the gate (~10 pF in inversion) moves vgl by ~1/5 of Vsg at turn-on
* ---- full drive above the limit range: MG sinks I_G(vcl) from vgl; per cycle the gate brings Cg*(w - vgl) into vgl, so
* ---- the on-level settles where Cg*f*Vsg = I_G, down to vgl = 0 (switch fully on), with no step in the stage gain ----
XMI2 d3  vcl  sg   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2     $ second V-I device, threshold raised by XROF
XRS2 sg  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=300        $ 300 k: with XROF, sg ~0.27 vout at rest: I_G starts at vcl ~1.7 V
XROF vout sg  gnd  sky130_fd_pr__res_high_po w=0.35 l=800        $ 800 k offset feed (~3 uA static from vout)
XMP3 d3  d3   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2     $ mirror diode
XMP4 d4  d3   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2     $ 1:1 copy
XMN3 d4  d4   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 $ NMOS diode of the full-drive sink
XMG  vgl d4   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=4 ad=92.8 as=92.8 pd=642 ps=642 $ x640: I_G to ~2 mA, past the gate charge rate at 14 MHz (~0.5 mA): triode at vgl ~0
.ends onlevel
