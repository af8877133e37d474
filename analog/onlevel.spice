* onlevel: on-level rail vgl = w - Vsg of a 1/5000 replica of the high-side switch at Ilim/5000, full drive at the top (Maprex)
.subckt onlevel w vcl vout gnd vgl
XMI  d1  vcl  ri   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2     $ V-I device of the linear segment; with XMA's and XMI2's gates the whole load on vcl (~60 fF)
XRS  ri  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=100        $ 100 k: 10 uA/V above vcl ~0.9 V -> 100 mA/V of limit, the 20 mA points
XMA  d1  vcl  t    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1     $ light-load segment: pair against v1 adds up to 3 uA (30 mA of limit) over ~0.2 V: ~3x the slope where the light-load points sit
XMAR vout v1  t    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1     $ reference side of the pair, separate instance
XMT  t   nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4     $ tail 3 uA (1.5 x the bias diode)
XMTD nb  nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4     $ bias diode, ~2 uA
XRB  vout nb  gnd  sky130_fd_pr__res_high_po w=0.35 l=1200       $ 1.2 M from vout: ~2 uA
XRV1 vout v1  gnd  sky130_fd_pr__res_high_po w=0.35 l=700        $ v1 = 0.3 vout = 1.0 V: the pair's centre, where the light-load points sit (vcl 0.95-1.1 V)
XRV2 v1  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=300        $ 1 M in all: 3.3 uA
XMI2 d1  vcl  m2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1    $ V-I device of the steep segment
XMO2 m2  m2   s2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1    $ diode: onset one Vgs higher, vcl ~1.6 V (limit ~75 mA)
XRS2 s2  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=10         $ 11 k: ~90 uA/V -> ~0.9 A/V of limit, where the 3.8 V, 20 mA points sit in triode
XMP1 d1  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2     $ mirror diode of the sum Iv of the three segments (up to ~35 uA)
XMP2 d2  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2     $ 1:1 copy into the NMOS side
XMN1 d2  d2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2     $ NMOS diode; wide: Vdsat ~0.15 V at 30 uA for the sinks below
XMN2 r2  d2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2     $ Iref into the booster's reference chain; r2 works down to ~0.15 V
XMN4 vgl d2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2   $ 2 Iref out of the level diode; compliance ~0.15 V: Vsg up to w - 0.15
XMR  vgl vgl  w    w    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5   $ level diode, 1/5000 of the switch at 2 Iref: limit 10000 Iref
XRPU w   vgl  gnd  sky130_fd_pr__res_high_po w=0.35 l=2000       $ ~2 M: vgl = w (switch off) with no Iref
XCGL vgl w    sky130_fd_pr__cap_mim_m3_1 w=140 l=140            $ ~40 pF reservoir to w: the gate (~8 pF) moves vgl by ~1/6 of Vsg at turn-on
XMR1 r1  r1   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 $ reference replica at the level diode's density (Iref)
XCR1 r1  r2   sky130_fd_pr__cap_mim_m3_1 w=8 l=8                $ ~0.13 pF: r1 rides on r2, so it follows w's swing only while XMSW ties r2 to XCR2
XMR2 r2  r2   r1   r1   sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 $ shift r1 down by MF's Vsg at MF's density (MF rests at Iref); own well on its source: no body effect, r2 above the sink's compliance up to Vsg ~w - 1
XCR2 c2  w    sky130_fd_pr__cap_mim_m3_1 w=23 l=23              $ ~1 pF: r2 follows w, and holds against MF's gate coupling from vgl, while XMSW is on
XMSW c2  q    r2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5  $ on while the chain has headroom (q at w for w >= ~2.8 V at ss, ~2.6 V tt, ~2.2 V ff): the reference as before at 3.3 and 5.0 V
XMDT q   d2   r2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2     $ XMN1's copy with its source on r2: ~Iref, pulls q to r2 once r2 falls to XMN2's compliance (~0.15-0.25 V, low w)
XMQ  q   r1   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4   $ XMR1's copy at 1/8: ~Iref/8 pulls q to w while XMDT is off
XCQ  q   w    sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ ~0.5 pF: q follows w over the cycle. XMSW off: r1 lags w's rise at turn-on, the booster holds vgl deeper (Vsg ~1.6 V against ~1.3 V at ss -40 C, VOUT 2.35 V)
XMF  x   r2   vgl  vgl  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=201 ps=201 $ sense: conducts once the gate's charge lifts vgl above r1 (x16 per 0.1 V in weak inversion); own well on vgl as XMR2's on r1
XRX  x   gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=20         $ 20 k: x below Vtn at rest (Iref <= 27 uA), booster on from ~60 uA in MF; ~5 ns to release XMB
XMB  vgl x    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=201 ps=201 $ booster: sinks the gate's charge at turn-on (mA), off at rest
XMP3 d3  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2     $ copy of Iv into the full-drive threshold
XRTH d3  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=34         $ 35 k: takes the first ~21 uA (limit ~210 mA, vcl ~2.25 V) below XMN3's Vgs
XMN3 d3  d3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1     $ diode: carries Iv beyond the threshold
XMG  vgl d3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 nf=3 ad=87 as=87 pd=602 ps=602 $ x300: I_G ~4 mA at the ceiling: clears the gate's ~0.5 V dump into vgl within a few ns (full drive while on); static draw bounded by the level diode (~0.13 mA)
XMFB fb  vout w    w    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2     $ amplitude sense: w peaks ~1.7 V above vout at 5.0 V (~10 uA into fb), <= 0.65 V at 3.8 V (off)
XCFB fb  gnd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22              $ ~1 pF: fb holds the peak over the cycle, charged within ~5 cycles
XRFB fb  gnd  gnd  sky130_fd_pr__res_high_po w=0.35 l=2000       $ ~2 M: fb decays in ~2 us once the amplitude is low
XMFS d3  fb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1     $ takes the full-drive sink's input at high amplitude: at 5.0 V the top stays the level diode's limit, full drive only where the switch works in triode
.ends onlevel
