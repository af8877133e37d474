* detector: hysteretic VOUT detector, act rises at 2.30 V and falls at 2.10 V
.subckt detector vout gnd vref ibias vddl act act18
* ---- divider (R = 963 + 997*L ohm for w=0.35, heads included) ----
XRA  vout tap gnd sky130_fd_pr__res_high_po w=0.35 l=594.8 $ 33 u = 594 kohm
XRB  tap  rx  gnd sky130_fd_pr__res_high_po w=0.35 l=648.9 $ 36 u = 648 kohm
XRC  rx   gnd gnd sky130_fd_pr__res_high_po w=0.35 l=143.5 $  8 u = 144 kohm; divider ~2.2 uA at 3.3 V
XMSW rx  act_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 $ shorts Rc while act low; Ron ~2 k << 144 k
* ---- bias: 5 uA diode, 2.5 uA NMOS reference ----
XMPB ibias ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 $ bias diode, 5 uA from the bias block
XMPT nb    ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 $ 1/2 -> 2.5 uA into the NMOS reference
XMNB nb    nb    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ NMOS reference diode (not under a PMOS diode)
* ---- stage 1: NMOS pair, 2.5 uA tail ----
XMNT tl  nb   gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ tail 1:1 = 2.5 uA; Vds ~0.3 V at ss -40 C is enough
XMI1 d1  vref tl  gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 $ input (vref), diode side; weak inversion; 10 um2: ~2 mV sigma
XMI2 o1  tap  tl  gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 $ input (tap), output side; separate instance from XMI1
XML1 d1  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 $ mirror diode, 1.25 uA; small: o1 capacitance sets the delay
XML2 o1  d1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 $ mirror output; o1 LOW when tap > vref
* ---- stage 2: PMOS common source against a 2.5 uA sink ----
* o2 high only when XMP2 wins: needs tap > vref AND enough headroom; a starved or low-vout comparator
* leaves XMP2 weak, so the sink holds o2 low (act low) -- the safe default.
XMP2 o2  o1   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 $ 2x XML2: 2.5 uA at balance, no systematic offset
XMN2 o2  nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 $ 2.5 uA sink; o2 high when tap > vref
XMN3 o2  vref gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 $ bias-free pull-down (~0.3 uA): o2 low before the bias runs
* ---- bias-running sense: h high only when the bias mirror out-sources a fixed sink ----
* The sink XMHN has its gate at vref (no bias needed): with the bias absent or partial (vout below ~1.3 V tt)
* it holds h at gnd, and it is strongest exactly when vout is low (gate above vout, triode).
XMH  h    ibias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 $ 1/4 of XMPB -> 1.25 uA when the bias runs
XMHN h    vref  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 $ fixed sink ~0.2-0.5 uA: h needs >~30 % bias
XMCH gnd  h     gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 $ ~0.25 pF on h: h rises ~0.3 us after the comparator settles
* ---- act = o2 AND h, buffered, VOUT domain ----
XMG1 act_b o2  vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 $ NAND pull-up (parallel)
XMG2 act_b h   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 $ NAND pull-up (parallel): h low -> act_b high
XMG3 act_b o2  g3   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 $ NAND pull-down (series)
XMG4 g3    h   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 $ NAND pull-down (series)
XMG5 x    act_b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 $ x = act, internal
XMG6 x    act_b gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 $ half of XMG5: mid-rail trip
XMG7 actb2 x   vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 $ buffer
XMG8 actb2 x   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 $ half of XMG7
XMG9 act  actb2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 $ output buffer: ~1 pF of en/act loads
XMGA act  actb2 gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 $ half of XMG9
* ---- act18: two inverters on vddl, fed from act (act = 0 -> act18 = 0 even with vout = 0) ----
XMV1 a18b act  vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 $ gate up to vout: Vgs <= 3.4 - 1.71 off-side, safe
XMV2 a18b act  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 $ pull-down; act is a full vout swing, so 1 um suffices
XMV3 act18 a18b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 $ 1.71 V at ss: wide PMOS for the edge
XMV4 act18 a18b gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 $ as XMV2
.ends detector
