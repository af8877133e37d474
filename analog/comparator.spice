* comparator -- common-gate switch comparator of one channel (Maprex)
* v4 (helper trial): DAC switched at its bottom (MQ, gate drv) and bus precharged to inn while off (MPP): the
* turn-on no longer pulls ~80 fC from s1 (false turn-off after blanking at codes >= 8 in comparator_toff.sp);
* CF 4x (R1*CF ~1.6 ns) advances decisions on ramps. Current-comparator feedback on z (followers gated
* from cmp) was tried and dropped: cmp (~40 fF, 30 uA sink) became the slow node, no gain in delay.
* Ports: inp (AC_x, -0.8..5.5 V), inn (VOUT, Kelvin), vout (supply, 2.1..3.4 V), gnd, ibias (sinks 5 uA),
*        en (VOUT domain, high = active), c0..c3 (trim code, VDDL levels, c3 MSB), vddl (logic supply),
*        drv (0/vout, high = switch on), pol (0/vddl, high = last turn-off early), dl (0/vddl, = drv).
*
* Input stage: M1 (source S1 = inp - R1*I) and M2 (diode, source S2 = inn - R2*I) share the gate g.
* M1 is half density-matched to M2 (2x width at 2x current, R1 = R2/2), so both resistor drops cancel and
* inp = inn trips at I(M1) = Iref. The offsets are resistor drops of bias currents (V = R*I, I ~ 1/R of the
* beta multiplier), so they are linear in the code:
*   armed (off, waiting)   : Ilead sunk from z -> trips at I(M1) = Iref - Ilead, inp ~ inn - Ilead/gm   (Vlead)
*   on                     : Idac(code) sunk from S1     -> trip off at inp = inn + R1*Idac(code) (Vadv)
*   latched (after off)    : neither -> trip at inp = inn, sampled into pol at qd falling
* CF bypasses R1, so a fast edge at inp reaches M1's source at full gm (R1*CF = 0.4 ns, settled in the
* blanking time). M1's drain current goes through a current-limiting cascode MC1 into the NMOS diode MD
* (x ~0.8 V, low impedance, 12 um so C(x) settles in ~0.5 ns) and is mirrored by MN7 against Iref at node z.
* z is clamped to a ~0.9 V window (MCH above at ~vout-0.6, MCLO below at ~vout-1.5, both off at the trip) and
* read by a PMOS common-source second stage MG2 (trip ~vout-1.2, mid-window) instead of a logic inverter at
* 1.6 V: z swings ~0.5 V per decision instead of ~1 V, on ~12 fF (switch MLS, MCH, MC7, MPRC narrowed).
* Pass 2 (tt 3.3 V): turn-on lag 5.2 -> ~3.0 ns; remaining limit = net current at z (~10 uA, R1 degeneration).
* Pass 3: cmp fell on a 15 uA sink through ~25 fF (~3 ns) and the reset went through 6 gates. Now MG2 4 um at 30 uA
* (trip z ~vout-1.3, cmp falls ~2x faster, less C on z) and a NAND latch fed by active-low set/reset (turn-off:
* cmp-zb-rb-qb-drv, 4 gates instead of 6). Turn-off delay at 10 mV/ns 6.8 -> ~4.7 ns, equal at codes 0/8/15.
* OPEN: z still swings ~0.8 V (floor MCLO ~vout-2.1 V at 30 uA excess) on ~1 uA/ns at 10 mV/ns; 1-2 ns needs a
* window held at the trip (current-comparator feedback around MG2), not a passive clamp.
* OPEN at ss -40 C, 2.1 V: no turn-on. MG2 trips at z ~vout-1.3 = 0.8 V, below the floor of z (n7 ~0.85 V),
* and MC1 passes only ~10 uA (vbc clips at vout-0.2 V). Needs a second stage referenced to the window and a
* limiter bias that fits in 2.1 V.
* When inp flies to 5.5 V, d1 follows inp, the
* cascode limits I(M1) to ~2*Iref, and no gate sees more than |Vgs| ~3.4 V (R11).
* M1 and the release sensor M3 sit in a well w = max(inp, inn) (selector MW1/MW2): no junction of the
* comparator forward-biases when inp = -0.8 V or 5.5 V.
* State (VOUT domain): NAND latch q (on) set by armed & trip, reset by qd & !trip or !go (reset dominant); qd = q delayed
* ~3 ns (blanking after turn-on, pol sample time after turn-off); latch a (armed) set by !qd & !rel & !trip
* & !q, i.e. only once inp < inn - Vrel (~0.2 V, sensor M3 without R drop and at 1/8 density) -> one on
* and one off decision a carrier cycle (R6); reset by q.
* Zero-energy start: drv = !qb, qb forced high while !go, go = en & ok, ok = bias current present (MPK vs a bias-free NMOS
* pull-down); RPD holds drv low while vout is below any threshold.
.subckt comparator inp inn vout gnd ibias en c0 c1 c2 c3 vddl drv pol dl
* ---------------- bias (5 uA sunk from ibias) ----------------
XMPB ibias ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17       $ consumer diode, 5 uA, L=2 unit of all PMOS mirrors: ibias >= 0.6 V at ss 2.1 V
XMPN vbn ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17        $ 1:1 -> NMOS bias diode
XMNB vbn vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6           $ NMOS unit: W/L 4/1 = 5 uA
XMPC vbc ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17        $ 5 uA into the cascode-gate stack
XMBC vbc vbc nbc gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ replica of MC1 at 1/12 width: limit 12 x 5 uA
XMBD nbc nbc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6      $ replica of MD at 1/12 width
* ---------------- input stage ----------------
XMW1 w inn inp w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6            $ well selector: w = inp when inp > inn
XMW2 w inp inn w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6            $ w = inn when inp < inn (inp down to -0.8 V)
XMWB w g inn w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7             $ bleeder (Vsg ~1.2 V): w = inn in the decision band where MW1/MW2 are off
XCW w gnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                         $ ~400 fF (with the well): the rise of inp through the S1/w junctions moves w < 50 mV
XR1 inp s1 gnd sky130_fd_pr__res_high_po w=1 l=11                                                      $ ~4 kohm: LSB = R1 * 5 uA ~ 18 mV
XCF inp s1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                          $ ~100 fF bypass of R1: full gm for edges, tau 0.4 ns (400 fF cut the turn-off by ~0.7 ns but gave two dl pulses a cycle at code 15)
XR2a inn s2m gnd sky130_fd_pr__res_high_po w=1 l=11                                                    $ R2 = 2 x R1 (two units): same drop at half current
XR2b s2m s2 gnd sky130_fd_pr__res_high_po w=1 l=11                                                     $ second unit of R2
XM1 d1 g s1 w sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=63 ps=63                  $ input device, 30 uA at trip; 1.5x M2 (not 2x): M1 runs at Vsd ~2 V (tt 3.3 V) vs M2 at 1.07 V, DIBL ~+50 % (compromise with ss 2.1 V)
XCG g inn sky130_fd_pr__cap_mim_m3_1 w=17 l=17                                                         $ ~580 fF >> Cgs(M1): the channel charge of M1 at an edge does not move g
XM2 g g s2 inn sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=42 ps=42                  $ half of M1 at half current: same Vsg; body at inn like M1's w near trip
XMS2 g vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=3.5 as=3.5 pd=26 ps=26               $ 3 units = 15 uA through M2 and R2
XMKA d1 ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6      $ keep-alive 2.5 uA through MC1/MD: d1 and x sit near their trip levels while M1 is off
XMC1 d1 vbc x gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.5 as=3.5 pd=26 ps=26              $ cascode/current limit (~2 Iref at tt), isolates d1 (up to inp) from x; 12 um (was 30): less C on d1 and x
XMD x x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.5 as=3.5 pd=26 ps=26              $ diode for I(M1): small, C(x) sets the first pole
XMN7 n7 x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.5 as=3.5 pd=26 ps=26            $ 1:1 copy of I(M1)
XMC7 z vbc n7 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6           $ cascode: high ro at z; narrow, its drain is part of C(z)
XMPR nr ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=8 ad=7 as=7 pd=50 ps=50             $ Iref = 6 x 5 uA = 30 uA: z low when I(M1) > Iref
XMPRC z vbp nr vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6           $ cascode: gain at z, small drain on z
XMCH gnd vbp z z sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6             $ upper clamp z <= vbp + Vsg ~vout-0.65
XMCLO vout vout z gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7          $ lower clamp z >= vout - Vtn(body)
XMPBC vbp vbp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3     $ cascode bias: 10x density of XMPR -> ~0.3 V across XMPR
XMNBC vbp vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6          $ 5 uA (mirror, not a diode: no diode stack, R9)
* ---------------- switched offsets ----------------
XMLD nld vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=17 ps=17               $ lead as a current at z: 10 uA / gm_eff(M1); below its switch so only a 1 um drain loads z
XMLS z a nld gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6          $ lead only while armed
XMDI s1 qb bus w sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=3.5 as=3.5 pd=26 ps=26              $ DAC on S1 only while on; PMOS blocks when inp < 0 (115 uA full scale)
XMD0 bus vbn n0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.6 ps=8.6            $ LSB 5 uA (~18 mV): 15 LSB cover the ~5 ns trip-to-off delay at up to ~50 mV/ns
XMD1 bus vbn n1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=4 ad=2.3 as=2.3 pd=17 ps=17                $ 10 uA
XMD2 bus vbn n2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=8 ad=4.6 as=4.6 pd=34 ps=34               $ 20 uA
XMD3 bus vbn n3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=16 ad=9.3 as=9.3 pd=68 ps=68              $ 40 uA (MSB)
XMC0 n0 c0 ncom gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6          $ code switches at VDDL gate level, grounded source
XMC1s n1 c1 ncom gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMC2 n2 c2 ncom gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XMC3 n3 c3 ncom gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.6 as=4.6 pd=34 ps=34
XMD4 bus vbn ncom gnd sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=16 ad=9.3 as=9.3 pd=68 ps=68              $ fixed 40 uA (~+145 mV) under every code: the comparator trips ~5 ns before the switch is off, so the code range is centred on a trip ~5 ns before the current zero (without it every code below ~4 turned off late into hundreds of mA of reverse current)
XMQ ncom drv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.6 as=4.6 pd=34 ps=34            $ DAC on/off at the bottom (not only at MDI): no DAC current while off; carries up to 115 uA
XMPP bus drv inn w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6            $ precharge bus to inn while off: at turn-on bus no longer pulls ~80 fC out of s1 (it caused a false turn-off right after blanking)
* ---------------- release sensor: rel = inp > inn - Vrel ----------------
XM3 r3 g inp w sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2                 $ no R drop and 1/10 density of M1: trips ~0.2 V below inn
XMS3 r3 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3        $ 1 uA sink; r3 follows inp up, no clamp current
XM8 r8 r3 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6           $ reads r3 (0..inp) by a gate only
XMS8 r8 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3        $ 1 uA
Xirel r8 rel vout gnd cmp_inv wn=0.42 wp=0.84
* ---------------- bias-present sense ----------------
XMPK okn ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17       $ 5 uA when the bias runs
XMKD okn vout gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7     $ bias-free pull-down, ~1 uA: okn low with no bias
Xiok1 okn okb vout gnd cmp_inv wn=0.42 wp=0.84
Xiok2 okb ok vout gnd cmp_inv wn=0.42 wp=0.84
Xgo en ok gob vout gnd cmp_nand2 wn=0.84 wp=0.84
* ---------------- decision logic (VOUT domain) ----------------
XMG2 cmp z vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6           $ second stage: 4 um (was 10) = less C on z; trips at z ~vout-1.3 against 30 uA
XMG2L cmp vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=7 as=7 pd=50 ps=50            $ 6 units = 30 uA: pulls cmp down at turn-off (was 15 uA, ~3 ns); flows only while on
Xizb cmp zb vout gnd cmp_inv wn=1 wp=2
Xiab a ab vout gnd cmp_inv wn=0.42 wp=0.84
XS cmp a sb vout gnd cmp_nand2 wn=1 wp=1                         $ set (active low): trip while armed; go acts through the reset
XRB qd zb gob rb vout gnd cmp_aoi21 wn=1 wp=2                    $ reset (active low): !trip after blanking, or !go; wins over set
XQ1 sb qb q vout gnd cmp_nand2 wn=1 wp=1                         $ q = !(sb & qb)
XQ2 rb q qb vout gnd cmp_nand2 wn=2 wp=2                         $ qb = !(rb & q): high whenever rb is low (no go -> qb high)
XDRV qb drv vout gnd cmp_inv wn=2 wp=6                           $ drv = !qb = q & go; inverter (was nor2 with go) drives <= 50 fF
XRPD drv gnd gnd sky130_fd_pr__res_high_po w=0.35 l=460                                                $ ~500 kohm: drv low with no supply/bias, 1.6 uA mean when on
* armed latch
XSA qd rel cmp q sa vout gnd cmp_nor4 wn=0.42 wp=1.68           $ release: !qd & !rel & !trip & !q
XA1 q ab a vout gnd cmp_nor2 wn=0.42 wp=0.84                     $ a = !(q | ab)
XA2 sa a ab vout gnd cmp_nor2 wn=0.42 wp=0.84                    $ ab = !(sa | a)
* qd: q delayed ~3 ns (RC on res_high_po + MIM)
Xid1 q qn1 vout gnd cmp_inv wn=0.42 wp=0.84
XRD qn1 rcn gnd sky130_fd_pr__res_high_po w=0.35 l=100                                                 $ ~110 kohm
XCD rcn gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                         $ ~32 fF: RC ~3.5 ns -> ~2.5-3 ns delay
Xid2 rcn qd vout gnd cmp_inv wn=0.42 wp=0.84
Xid3 qd qdb vout gnd cmp_inv wn=0.42 wp=0.84
* polarity flop: samples cmp (zero offset while latched) at qd falling
XPF cmp qd qdb polv vout gnd cmp_dffn
* ---------------- down-shift to VDDL ----------------
Xlp1 polv polx vddl gnd cmp_inv wn=0.42 wp=0.84
Xlp2 polx pol vddl gnd cmp_inv wn=0.84 wp=1.68
Xld1 drv dlx vddl gnd cmp_inv wn=0.42 wp=0.84
Xld2 dlx dl vddl gnd cmp_inv wn=0.84 wp=1.68
.ends comparator

* ---------------- helper gates (comparator only) ----------------
.subckt cmp_inv a y vp vn wn=0.42 wp=0.84
XMN y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_inv
.subckt cmp_nand2 a b y vp vn wn=0.84 wp=0.84
XMN1 y a m vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 m b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_nand2
.subckt cmp_nor2 a b y vp vn wn=0.42 wp=0.84
XMN1 y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 m a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b m vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_nor2
.subckt cmp_nor3 a b c y vp vn wn=0.42 wp=1.26
XMN1 y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 y c vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP3 m2 c vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 m1 b m2 vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP1 y a m1 vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_nor3
.subckt cmp_nor4 a b c d y vp vn wn=0.42 wp=1.68
XMN1 y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 y c vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN4 y d vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP4 m3 d vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 m2 c m3 vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 m1 b m2 vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP1 y a m1 vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_nor4
* y = !((a & b) | c)
.subckt cmp_aoi21 a b c y vp vn wn=0.84 wp=1.68
XMN1 y a m vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 m b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 y c vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 p a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 p b vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 y c p vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cmp_aoi21
* transmission gate: conducts when en high / enb low
.subckt cmp_tg a b en enb vp vn
XMN a en b vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP a enb b vp sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends cmp_tg
* D flip-flop, captures d on the falling edge of clk (clkb = !clk)
.subckt cmp_dffn d clk clkb q vp vn
Xtm d m1 clk clkb vp vn cmp_tg
Xim1 m1 m2 vp vn cmp_inv
Xim2 m2 m3 vp vn cmp_inv
Xtmf m3 m1 clkb clk vp vn cmp_tg
Xts m2 s1 clkb clk vp vn cmp_tg
Xis1 s1 q vp vn cmp_inv
Xis2 q s3 vp vn cmp_inv
Xtsf s3 s1 clk clkb vp vn cmp_tg
.ends cmp_dffn
