* bridge: cross-coupled NMOS low side, 5 mm PMOS high side, self-driven well selectors, passive tie
.subckt bridge ac1 ac2 vout gnd ga gb wa wb act
* ---- low side: gate on the other AC node (~3.3 V) ----
XMNA ac1 ac2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029  $ ~22 ohm per 100 um at Vgs 3.3 V -> 0.44 ohm
XMNB ac2 ac1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029  $ as XMNA, for channel B
* ---- high side: 100 um fingers; the drain-well diodes are the passive rectifier ----
XMPA ac1 ga sa wa sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029  $ 5 mm: loss minimum of conduction against gate drive near 4 mm at 20 mA, Ron ~1.4 ohm at Vsg 3.3 V, Cg ~8.3 pF
XMPB ac2 gb sb wb sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029  $ as XMPA, for channel B
vsa sa vout 0   $ 0 V probe: switch A's current for the benches
vsb sb vout 0   $ 0 V probe: switch B's current
* ---- well selectors (R2): ac_x -> w gated by vsel, a threshold below vout; vout -> w gated by ac_x ----
XS1A ac1 vsel wa wa sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2006 ps=2006  $ w follows AC rising at ~1 V/ns: ~30 mA into the well's cap and the gate pull-up
XS2A vout ac1 wa wa sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101   $ w back to vout while ac1 is low; small: carries only the well's charge
XS1B ac2 vsel wb wb sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2006 ps=2006  $ as XS1A
XS2B vout ac2 wb wb sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101   $ as XS2A
XSD vsel vsel vout vout sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401  $ 3 uA at ~1/400 of XS1's density: XS1 sits ~0.2 V below threshold with ac_x low (no well-to-ac leak)
XRSD vsel gnd gnd sky130_fd_pr__res_high_po w=0.35 l=700   $ ~0.7 Mohm: ~3 uA at 3.3 V
XCSD vsel vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45        $ ~4 pF: holds vsel against the selectors' gate coupling (Cgd ~0.2 pF each)
* ---- well on the switch's source while on (review case 3) ----
XMXA ac1 ga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401  $ gate = the switch gate: the well follows the switch's own source, ~0.7 ohm-class at full drive
XMXB ac2 gb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401  $ as XMXA
XCWA wa vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ 4 pF well decap: small enough for XS1 to slew with AC, large against the driver's draw
XCWB wb vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ as XCWA
* ---- passive tie: carries the whole rectified current (55 mA peaks) from the well to vout while act is low ----
XMTA vout tga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=20 ad=580 as=580 pd=4012 ps=4012  $ ~3 ohm at Vsg 2.7 V
XMTB vout tgb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=20 ad=580 as=580 pd=4012 ps=4012  $ as XMTA
* ---- act into each well domain: tg = w while act is high (tie off), 0 while act is low ----
XIAP actb act vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5   $ act inverter, ~10 fF load on act
XIAN actb act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5     $ its pull-down
XLA1N xa act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5      $ level shifter into wa: 4:1.5 against XLA1P, flips from vout 2.1 V at ss
XLA2N tga actb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5    $ pulls the 3 pF tie gate low on act falling
XLA1P xa tga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5      $ cross-coupled load, weak against XLA1N
XLA2P tga xa wa wa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5        $ holds tga on w as w follows ac1
XRTA tga gnd gnd sky130_fd_pr__res_high_po w=0.35 l=180          $ ~200 kohm: tie on with no supply (zero energy)
XLB1N xb act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5      $ as XLA1N, into wb
XLB2N tgb actb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5    $ as XLA2N
XLB1P xb tgb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5      $ as XLA1P
XLB2P tgb xb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5        $ as XLA2P
XRTB tgb gnd gnd sky130_fd_pr__res_high_po w=0.35 l=180          $ as XRTA
.ends bridge
