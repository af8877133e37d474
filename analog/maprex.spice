* Maprex top level: bridge, core, bias, detector, trim logic, on-chip decap, estimated wires.
*
* Ports: ac1 ac2 (coil), vout (the rail), vctl (control supply: the benches tie it to vout through a 0 V probe,
* so that its mean current is the control current), vddl (logic supply), vref (1.2 V reference), gnd.
*
* 0 V probes (named vp_*) sit on every path by which control current reaches a control block without passing vctl
* (review case: control current through the comparator inputs): the comparators' inputs from AC1/AC2 (inp) and
* their Kelvin taps of VOUT (inn), and the VDDL feed of the comparators and the detector. The benches add their
* mean currents to the vctl probe's. Two more probes give the drivers' feeds (gate drive, not control current):
* vp_drv (VOUT) and vp_wa/vp_wb (the wells).
.include core.spice
.include wires.spice
.include logic_cosim.spice
.subckt maprex ac1 ac2 vout vctl vddl vref gnd
xbridge ac1 ac2 vout gnd ga gb wa wb act bridge
xcore inpa inna inpb innb vout_d vctl vref vddl_c gnd act ib_ca ib_cb ib_ea wa_d wb_d ga_c gb_c
+ ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 pola polb dla dlb core
xbias vctl gnd ib_ca ib_cb ib_ea ib_det bias
xdet vctl gnd vref ib_det vddl_c act act18 detector
xlogic vddl gnd dla dlb act18 pola polb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 logic_cosim
xwires ga_c ga gb_c gb wa_d wa_w wb_d wb_w dla dlb pola polb gnd wires
* probes: control current that does not pass vctl
vp_inpa ac1 inpa 0
vp_inna vout inna 0
vp_inpb ac2 inpb 0
vp_innb vout innb 0
vp_vddlc vddl vddl_c 0
* probes: drivers' feeds (gate drive)
vp_drv vout vout_d 0
vp_wa wa wa_w 0
vp_wb wb wb_w 0
* On-chip decap on VOUT: 1 nF of MIM (500 units of 30 x 30 um, ~0.45 mm2 under the bridge's routing). It carries
* the switching charge (0.7 nC a half cycle at 20 mA) while the 1 nH bond wire to the 100 nF load cannot. With
* the bond wire it rings at ~160 MHz; 0.3 ohm in series (its strap to ground, drawn narrow on purpose) damps the
* ring to Q ~ 0.6, which otherwise moves the comparators' VOUT reference by +-0.18 V.
xcdec vout ndec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=500
rdec ndec gnd 0.3
.ends maprex
