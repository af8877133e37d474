* maprex: top level, bridge, core, bias, detector, trim logic, on-chip decap, estimated wires, current probes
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
* control current that does not pass vctl (review case 4): comparator inputs and Kelvin taps, the VDDL feed
vp_inpa ac1 inpa 0
vp_inna vout inna 0
vp_inpb ac2 inpb 0
vp_innb vout innb 0
vp_vddlc vddl vddl_c 0
* gate drive (excluded from the control current): the drivers' and on-levels' feeds from VOUT and the wells
vp_drv vout vout_d 0
vp_wa wa wa_w 0
vp_wb wb wb_w 0
xcdec vout ndec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=500   $ 1 nF (0.45 mm2 under the bridge's routing): carries the 0.7 nC a half cycle that the 1 nH bond wire cannot
rdec ndec gnd 0.3   $ its strap to ground, narrow on purpose: damps the decap and bond wire's ~160 MHz ring to Q ~0.6
.ends maprex
