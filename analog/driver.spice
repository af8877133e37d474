* driver: high-side gate driver, pull-up to the well through a capacitive level shift, on-level from vgl
.subckt driver in g w vgl vout gnd
* ---- vout domain: stages 3 and 4 after the comparator's drv ----
XI3P n3 in vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=7 as=7 pd=49 ps=49                 $ stage 3: ~60 fF on drv, taper ~3.5
XI3N n3 in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.5 as=3.5 pd=25 ps=25                  $ half the PMOS: mid-rail trip
XI4P n4 n3 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=14.5 as=14.5 pd=102 ps=102       $ stage 4 drives CC in series with the pull-up gate (~1 pF)
XI4N n4 n3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=45 l=0.5 nf=2 ad=6.5 as=6.5 pd=46 ps=46            $ falling edge = turn-off
XIBP nd n3 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4 as=4 pd=29 ps=29             $ weak rise: MDN turns on after the pull-up is off
XIBN nd n3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=7 as=7 pd=49 ps=49                   $ strong fall: MDN off before the pull-up drives
* ---- capacitive shift into the well domain, w-domain keeper latch ----
XCC n4 pg sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                      $ ~6 pF: pg swings ~0.8 x vout on each edge of n4
XLAP pd pg w w sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.6 as=4.6 pd=33 ps=33                   $ pd = !pg: MDP's gate to w right after the pull-up turns on (~0.3 pF)
XLAN pd pg gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17                  $ pulls MDP's gate to 0 after turn-on
XLBP pg pd w w sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=9.2 ps=9.2                $ keeper of pg = w while on: weak, flipped by CC
XLBN pg n3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=5.2 ps=5.2            $ holds pg low while off (defined from DC), starts one stage before CC
* ---- output stage ----
XMUP g pg w w sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=8 ad=232 as=232 pd=1616 ps=1616         $ turn-off pull-up to w, and hold while off
XMDN g nd vgl gnd sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=2 ad=43.5 as=43.5 pd=302 ps=302      $ on-level switch for vgl near 0
XMDP g pd vgl w sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=2 ad=43.5 as=43.5 pd=302 ps=302        $ on-level switch for vgl up to w - |Vtp| (gate 0)
XRG g w gnd sky130_fd_pr__res_high_po w=0.35 l=180                                                 $ ~200 kohm: g = w with no supply
.ends driver
