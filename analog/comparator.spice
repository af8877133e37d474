* comparator: common-gate turn-off and turn-on comparator of one channel, trimmed turn-off advance
.subckt comparator inp inn vout gnd ibias en c0 c1 c2 c3 vddl drv pol dl w wk
* ---- bias: 5 uA in; sinks 10x (M1 side) and 5x (M2 side) the diode, fed ~0.3 uA asleep, +10 uA awake ----
XMPB ibias ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17          $ 5 uA diode, L=2 unit of the PMOS mirrors
XMPL vbn ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=2 ps=2          $ ~0.3 uA asleep -> ~3 uA in M1's branch
XMPH hb ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33            $ 10 uA awake -> ~100 uA in M1's branch, ~50 uA in M2's
XMW1 vbn aib hb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6           $ awake while AC_x is high (wake ~1.7 V below VOUT)
XMW2 vbn rcn hb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6           $ awake until the polarity sample (qd high)
XMK1 nwk wk hb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6           $ awake from the other channel's turn-off (wk falling) ...
XMK2 vbn wkd nwk vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6          $ ... for ~5 ns, until AC_x wakes it (aib)
XIW wk wkd vout gnd lcmp_inv wn=0.42 wp=0.42 l=3                                                     $ wkd = !wk with a slow rise: the wake pulse
XCW wkd gnd sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                       $ ~20 fF: sets the ~5 ns pulse with the 0.42/3 pull-up
XCK ai vbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                        $ ~8 fF: the wake edge of ai lifts vbn at once; 25 fF tripped the current comparator after blanking at ss -40 C, 16 fF lost pol at ff
XMNB vbn vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=5.2 ps=5.2           $ bias diode, 1/10 of each sink
* ---- input stage: common gate, M1 from inp, M2 diode from inn, both in the switch's well; decision node d1 ----
XR1 inp s1 gnd sky130_fd_pr__res_high_po w=1 l=6                                                    $ 2.3 kohm: LSB = R1 x 5 uA
XCF inp s1 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                                  $ 1.4 pF across R1: the lead term (v + tau dv/dt); 1.57 pF lost the thresholds at ss -40 C (turn-on memory)
XMSH s1 inp vout gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44 ps=44          $ off within ~1 V of VOUT (body at 0); in the saturated 5.0 V case it returns R1's current to VOUT
XR2 inn s2 gnd sky130_fd_pr__res_high_po w=1 l=12                                                   $ 2 x R1 at half the current: same drop, code 0 at zero offset
XM1 d1 vg s1 w sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.6 as=4.6 pd=36 ps=36                  $ input device, ~100 uA awake; L=1 for low DIBL; 1.6 x M2 at 2 x its current: the density step cancels the d1-vg drift of code 0 between -40 and 105 C
XM2 vg vg s2 w sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=23 ps=23                $ diode of the pair at half M1's current
XMS2 vg vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21               $ 5x diode: 2.5 / 50 uA
XMS1 d1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=17.85 l=1 nf=2 ad=2.6 as=2.6 pd=20 ps=20          $ M1's sink, ~90 uA awake: with M1's width, code 0 at +1 mV tt, +3 ss, 0 ff
* ---- offsets: lead on s2 while armed/blanking, code DAC on s1 while on after blanking ----
XML s2 vbn nl gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.6 ps=6.6             $ ~15 uA awake: turn-on lead R2 x 15 uA ~70 mV
XMLE nl ens nl2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6           $ lead only while enabled ...
XMLQ nl2 rcn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6          $ ... and before qd (armed, blanking)
XMD0 s1 vbn n0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=1 ad=0.32 as=0.32 pd=2.8 ps=2.8      $ unit finger 1.1/1 (~5 uA awake, LSB ~12 mV); bits are 1, 2, 4, 8 equal fingers
XMD1 s1 vbn n1d gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=1 nf=2 ad=0.32 as=0.32 pd=2.8 ps=2.8      $ 2 fingers, 10 uA
XMD2 s1 vbn n2d gnd sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=1 nf=4 ad=0.64 as=0.64 pd=3.4 ps=3.4      $ 4 fingers, 20 uA
XMD3 s1 vbn n3d gnd sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=1 nf=8 ad=1.28 as=1.28 pd=4.5 ps=4.5      $ 8 fingers, 40 uA (MSB)
XMK0 n0 c0 nc gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.43 as=0.43 pd=3.6 ps=3.6             $ code switches at VDDL gate level, sized with their bit (equal drop)
XMK1 n1d c1 nc gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.6 ps=6.6               $ 2 x bit 0
XMK2 n2d c2 nc gnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6             $ 4 x bit 0
XMK3 n3d c3 nc gnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6           $ 8 x bit 0
XMDE nc ens nc2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.5 as=3.5 pd=25 ps=25        $ DAC only while enabled (off in the polarity window: pol compares with zero offset) ...
XMDQ nc2 qd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.5 as=3.5 pd=25 ps=25       $ ... and after blanking; both wide: ~15 mV common drop at full scale
* ---- wake / release sense: ai = min(inp, vout - Vtn) ----
XMA inp vout ai gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4        $ limits the sensed AC_x to vout - Vtn
XIA ai aib vout gnd lcmp_inv wn=1 wp=0.42                                                          $ aib low when AC_x > ~1.5 V: wake, and no release above
XIAW aib awk vout gnd lcmp_inv wn=0.42 wp=0.84                                                       $ awk = !aib at full swing: the decision inverter's footer
* ---- path: d1 -> current comparator (inverter XT, source follower MFP from n1 back onto d1) -> NOR with the lock -> drv ----
* while on, d1 stays within ~0.2 V of XT's trip and the sign of M1's current minus MS1 and the DAC decides n1 (high = off);
* while off, d1 falls to ~0 (no follower from VOUT: with no bias current n1 stays high and drv low)
XTN n1 d1 nt gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=5.2 ps=5.2                $ decision inverter; its crowbar flows only near the trip (on, AC_x high): ~10-20 uA mean
XTP n1 d1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=11 ps=11               $ trip ~1.65 V at 3.3 V: d1 near vg (M1 and M2 at like Vds); 2 x the 1/2.5 um pair: -0.15 ns turn-off
XTF nt awk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17                  $ footer on while AC_x is above ~1.5 V: no crowbar asleep, n1 then floats high (off)
XTF2 nt vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=9.2 ps=9.2               $ ~20 uA footer with the bias: at VOUT 2.1 V, ss, awk does not rise and this alone decides (turn-on 3.5 ns)
XMFL nfl vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.3 as=2.3 pd=19 ps=19            $ MFP's current limited to ~80 uA awake: beyond it d1 rises and M1 goes triode (saturated 5.0 V case: 150 uA row)
XMFP nfl n1 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=5.2 ps=5.2               $ sinks the excess while M1 > sink (on): d1 = n1 + Vsg; own well on d1; 2 um keeps n1's load small
XMB1 d1 qn nb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6                $ blanking: tens of uA into d1 from turn-on ...
XMB2 nb qd vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6              $ ... until qd (~3 ns): no turn-off on the turn-on ring
XPW1 d1 qn npw gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6              $ polarity window (qn & qe): ~10 uA out of d1, so the switch's own turn-off kick ...
XPW2 npw qe npw2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6            $ ... (AC_x +50 mV for ~0.3 ns) does not read as "early"; also holds n1 high against the lock race
XPW3 npw2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=5.2 ps=5.2             $ the bias diode's size: ~10 uA awake (20 uA read +2 mA at ss as "late")
XNN1 drv n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17                 $ NOR drv = !n1 & !x; 8 um: trip ~1.2 V, close above n1's on-level (slow ramps: 1.64 -> 1.54 ns at 4 -> 8 um)
XNN2 drv x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=5.2 ps=5.2              $ lock: drv is already low when x rises
XNP1 nm x vout vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21                $ series pull-up (turn-on) ...
XNP2 drv n1 nm vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21                $ ... as the first cut's NOR
* ---- state beside the path ----
XIQ drv qn vout gnd lcmp_inv wn=0.42 wp=0.84                                                       $ qn = !drv
XRQ qn rcn gnd sky130_fd_pr__res_high_po w=0.35 l=100                                              $ 100 kohm of the ~3 ns delay
XCQ rcn gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                      $ ~32 fF: qd ~3 ns after drv (blanking, polarity window)
XIQ2 rcn qd vout gnd lcmp_inv wn=0.42 wp=0.84                                                      $ qd = drv delayed
XEN qd qn x ens vout gnd lcmp_aoi21 wn=1.68 wp=1.68                                                $ ens = !(qd & !drv | x): turn-off after blanking locks; 1.68 um pull-downs: ens falls in ~0.1 ns
XLX aib ens en x vout gnd lcmp_nor2e wn=1 wp=6                                                     $ x = !(release | ens) | !en: lock until AC_x falls below ~1.5 V; 6 um series pull-up: x is up before n1 can fall back
* ---- polarity: n1 sampled through the window qd & !drv, kept in the VDDL domain ----
XIN n1 n1b vout gnd lcmp_inv wn=0.42 wp=0.84                                                      $ n1b high = AC_x above VOUT (DAC off in the window)
XIQ3 rcn qe vout gnd lcmp_inv wn=1 wp=0.42                                                         $ qe = !rcn at a low trip: the polarity window closes ~2 ns after drv, before the AC node's ring returns
XPS1 px n1b pa gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3          $ set "early" (px low) on the first excursion above VOUT ...
XPS2 pa qe pb gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3           $ ... inside the window qe & qn ...
XPS3 pb qn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3          $ ... only: the ring's later half cannot undo it
XPR px qn vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4         $ "late" (px high) while on; off (gate above vddl) after turn-off
XIP px pol vddl gnd lcmp_inv wn=0.84 wp=1.68                                                       $ pol high = AC_x rose above VOUT after turn-off = early
XIK pol px vddl gnd lcmp_inv wn=0.42 wp=0.42 l=2                                                   $ weak keeper, overridden through the window
XID qn dl vddl gnd lcmp_inv wn=0.84 wp=1.68                                                        $ dl = drv at VDDL levels
.ends comparator

.subckt lcmp_inv a y vp vn wn=0.42 wp=0.84 l=0.5
XMN y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMP y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
.ends lcmp_inv
.subckt lcmp_nor2 a b y vp vn wn=0.42 wp=0.84
XMN1 y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMN2 y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMP1 m b vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
XMP2 y a m vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
.ends lcmp_nor2
* y = !(a | b) while e is high, y = 1 while e is low
.subckt lcmp_nor2e a b e y vp vn wn=0.42 wp=0.84
XMN1 y a m vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMN2 y b m vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMN3 m e vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMP1 p a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
XMP2 y b p vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
XMP3 y e vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
.ends lcmp_nor2e
* y = !((a & b) | c)
.subckt lcmp_aoi21 a b c y vp vn wn=0.84 wp=1.68
XMN1 y a m vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMN2 m b vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMN3 y c vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ pull-down
XMP1 p a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
XMP2 p b vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
XMP3 y c p vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ pull-up
.ends lcmp_aoi21
