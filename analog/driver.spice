* driver: high-side gate driver of one Maprex channel (SKY130, g5v0d10v5 only)
*
* in   : comparator decision drv, 0/vout, high = switch on (load <= 50 fF: ~12 fF here)
* g    : gate of the high-side PMOS (bridge ga/gb), ~8.3 pF for the 5 mm switch
* w    : well node of that switch, max(ac_x, vout); supply of everything after the level shift
* vcl  : current-limit control from the error amplifier, 0..vout (gate load ~2 fF x 1 device)
* vout : rectified rail (level-shift input side, turn-off charge, full-drive flag)
*
* Off: g = w (pull-up MUP from w; Rg holds it with no supply at all).
* On : g = VGL (MDP for VGL > |Vtp|, MDN for VGL near 0).  VGL = w - Vsg of replica MR1 (a 1/2500 slice of the switch) carrying Iref(vcl),
*      set by the follower MF (source VGL) fed by MB (4*Iref), so the switch saturates at ~2500*Iref.
*      Iref = (vcl - Vtn - Vov)/RS (degenerated, so the stage gm stays near N/RS).
*      When vcl passes ~1.6 V the flag 'full' grounds VGL through MG: gate to gnd, lowest Ron.
* Turn-off charge: a ~3 ns pulse on MUV pulls g up from vout first (vout holds 1 nF + 100 nF,
*      the well has only its decap), MUP then finishes to w and holds g there (review case).
*
* Junction areas: 0.29 um of diffusion per finger side: ad = as = 0.29*W, pd = ps = 2*W + 0.58*nf.

.subckt driver in g w vcl vout gnd

* ---- input inverter in the vout domain (inb for the level shifter) ----
XI0P inb in vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5  $ small: input load ~12 fF total
XI0N inb in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* ---- level shift vout -> w: cross-coupled, x2 = w when in high ----
XL1N x1 in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5     $ 4:1.5 over the PMOS, still flips at vout 2.1 V ss
XL2N x2 inb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XL1P x1 x2 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5          $ latch PMOS, ratioed 2:1 against the NMOS
XL2P x2 x1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* ---- taper in the w domain, ratio ~3-4 a stage: x2 -> A -> B -> C (not in) -> D = s (in polarity) ----
XAP a x2 w w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5           $ light load on the level shifter (~23 fF)
XAN a x2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XBP b a w w sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5
XBN b a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
XCP c b w w sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=1 ad=29 as=29 pd=201 ps=201  $ drives MDP, D and the pulse NAND (~570 um)
XCN c b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XDP s c w w sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=2 ad=34.8 as=34.8 pd=241 ps=241  $ drives MUP+MDN (~300 um)
XDN s c gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=121 ps=121
XRS s gnd gnd sky130_fd_pr__res_high_po w=0.35 l=180            $ ~200 k: pull-down off with no supply

* ---- turn-off pulse: pv low while c is high (off) and the delayed s is still high ----
XEP e s w w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3            $ slow stage: sets the ~3 ns pulse
XEN e s gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3
XFP sd e w w sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XFN sd e gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XNP1 pv c w w sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5          $ NAND(c, sd) -> pv, drives MUV (~0.7 pF)
XNP2 pv sd w w sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
XNN1 pv c nn gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
XNN2 nn sd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5

* ---- output stage ----
XMUV g pv vout w sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=4 ad=116 as=116 pd=802 ps=802  $ bulk turn-off charge from vout, ~3 ns only; body w (g may exceed vout)
XMUP g s w w sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=1 ad=29 as=29 pd=201 ps=201        $ finishes g to w and holds it (R1)
XMDN g s vgl gnd sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401    $ pull-down to VGL = 0 (full drive); body effect makes it weak at VGL ~2 V
XMDP g c vgl w sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=3 ad=87 as=87 pd=602 ps=602       $ pull-down to VGL in current limit (VGL > |Vtp|); gate 0 when on
XRG g w gnd sky130_fd_pr__res_high_po w=0.35 l=180                                          $ ~200 k: g = w with no supply (zero energy)

* ---- on-level: replica chain w -> MR1 (1/2500 of the 5 mm switch) -> MR2 (1/2 of MF) -> MI + RS ----
XMR1 r1 r1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5          $ replica slice, N = 5000/2 = 2500 (own instance)
XMR2 r2 r2 r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=1 $ copy of MF at 1/4 width: MF at 4*Iref has the same Vsg
XMI r2 vcl ri gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1         $ Iref sink, gate vcl (~4 fF on vcl)
XRSI ri gnd gnd sky130_fd_pr__res_high_po w=0.35 l=12          $ ~13 k: Iref ~ 60 uA at vcl 1.6 V (N*Iref ~150 mA)
XMB1 vgl r1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5         $ MB1..MB4: 4*Iref into VGL (own instances); more bias = faster
XMB2 vgl r1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5         $ on-level settling (MF gm), at 4*Iref*w of static gate-drive power
XMB3 vgl r1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMB4 vgl r1 w w sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMF gnd r2 vgl vgl sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=4 ad=116 as=116 pd=802 ps=802  $ follower sinks the gate charge; own well on VGL
XCGL vgl w sky130_fd_pr__cap_mim_m3_1 w=100 l=100              $ ~20 pF reservoir on VGL (2.5x the gate), to w so VGL follows w (10 000 um2)
XCR2 r2 w sky130_fd_pr__cap_mim_m3_1 w=50 l=50                 $ ~5 pF: holds MF's gate when VGL bumps (MF Cgs ~0.7 pF) (2500 um2)

* ---- full drive: vcl above ~1.6 V grounds VGL ----
XF1P f1 vcl vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4  $ ratioed inverter, threshold ~1.6 V
XF1N f1 vcl gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5
XF2P full f1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XF2N full f1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMG vgl full gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=4 ad=116 as=116 pd=802 ps=802  $ in series with MDN: together ~1 ns for 8 pF

.ends driver
