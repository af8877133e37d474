* bridge: Maprex power stage (SKY130, g5v0d10v5 only)
*
* MN_A/MN_B cross-coupled low side, MP_A/MP_B high side (gates ga/gb from the drivers),
* wells wa/wb: self-driven selector max(ac_x, vout) (R2), tied to vout while act is low (passive:
* the drain-well body diodes rectify). act (0/vout) is level-shifted into each well domain here.
*
* High-side width 5 mm, not the 9 mm of the plan: at 20 mA the two conduction pulses (~66 mA peak,
* 17 ns) cost ~1 mW per ohm of series resistance, the gate ~0.26 mW per mm at 14 MHz from 3.3 V,
* so the loss minimum is near 4 mm; 5 mm (Ron ~1.4 ohm at Vsg 3.3 V, Cg ~8 pF) keeps margin for
* the passive body diodes and for Vsg 2.3 V at hand-over.
*
* Review case (w floats while ac_x is within |Vtp| of vout, exactly when the driver turns off):
* (1) MXA/MXB tie the well to ac_x while the switch is on (gate = the switch gate, so the well
*     always follows the switch's own source; off with the switch, no comparator in the path),
* (2) the driver takes the bulk of its turn-off charge from vout, not from w,
* (3) 4 pF MIM from each well to vout for the rest (20 pF first: the selector could not slew it with AC).
*
* Junction areas: 0.29 um of diffusion per finger side: ad = as = 0.29*W, pd = ps = 2*W + 0.58*nf.

.subckt bridge ac1 ac2 vout gnd ga gb wa wb act

* ---- low side: Vgs = ac_y (~3.3 V) gives ~22 ohm per 100 um -> 0.44 ohm at 5 mm ----
XMNA ac1 ac2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
XMNB ac2 ac1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029

* ---- high side: 5 mm, 100 um fingers, drain-well diodes are the passive rectifier ----
XMPA ac1 ga sa wa sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
XMPB ac2 gb sb wb sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
vsa sa vout 0   $ 0 V probes: switch currents for the benches, i(v.<inst>.vsa) / i(v.<inst>.vsb)
vsb sb vout 0

* ---- well selectors, self-driven (R2): ac_x -> w gated by vsel, vout -> w gated by ac_x ----
* Review case (selector dead zone): gated by vout, XS1 would conduct only once ac_x > vout + |Vtp|, so an off
* switch (gate = w) would see Vsg up to |Vtp| while ac_x rises to 5 V and leak tens of mA (measured: a 30 mA
* floor of the current limit at 5.0 V). XS1 is gated instead by vsel = vout - Vsg(XSD), a threshold below vout:
* it conducts from ac_x ~ vout on, so w follows ac_x within ~0.1 V and the off switch sees Vsg ~ 0.
XS1A ac1 vsel wa wa sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2006 ps=2006  $ the well follows AC rising at ~1 V/ns: ~30 mA into well cap + gate pull-up
XS2A vout ac1 wa wa sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101
XS1B ac2 vsel wb wb sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2006 ps=2006
XS2B vout ac2 wb wb sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101
* vsel: one PMOS diode below vout at ~3 uA, shared by both selectors; 4 pF to vout holds it against the
* selectors' gate coupling from the AC swings (Cgd ~0.2 pF each).
XSD vsel vsel vout vout sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401  $ 3 uA at ~1/400 of XS1's density: XS1 sits ~0.2 V below threshold with ac_x low (no well-to-ac leak)
XRSD vsel gnd gnd sky130_fd_pr__res_high_po w=0.35 l=700                      $ ~0.7 Mohm (~330 ohm/sq): ~3 uA at 3.3 V
XCSD vsel vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45                           $ ~4 pF (2000 um2)

* ---- well follows the switch source while on (review case) ----
XMXA ac1 ga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401  $ ~0.7 ohm-class tie at full drive
XMXB ac2 gb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=401 ps=401

* ---- well decap to vout ----
XCWA wa vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4 pF (2000 um2): small enough for XS1 to slew it with AC, large against the driver's static draw
XCWB wb vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ---- passive tie: carries the whole rectified current (55 mA peaks) from the well to vout ----
XMTA vout tga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=20 ad=580 as=580 pd=4012 ps=4012  $ ~3 ohm at Vsg 2.7 V
XMTB vout tgb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=20 ad=580 as=580 pd=4012 ps=4012

* ---- act into each well domain: tg = w when act high (tie off), 0 when act low ----
XIAP actb act vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XIAN actb act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XLA1N xa act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XLA2N tga actb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5     $ pulls the 3 pF tie gate low on act falling
XLA1P xa tga wa wa sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XLA2P tga xa wa wa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5         $ holds tga on w as w follows ac_x
XRTA tga gnd gnd sky130_fd_pr__res_high_po w=0.35 l=180           $ ~200 k: tie on with no supply
XLB1N xb act gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XLB2N tgb actb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XLB1P xb tgb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XLB2P tgb xb wb wb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XRTB tgb gnd gnd sky130_fd_pr__res_high_po w=0.35 l=180

.ends bridge
