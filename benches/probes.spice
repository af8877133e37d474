* probes: the nodes and currents that the whole-circuit benches save for tools/measure.py
.save v(vload) v(vout) v(ac1) v(ac2) v(vddl) v(xdut.ga) v(xdut.gb) v(xdut.wa) v(xdut.wb) v(xdut.dla) v(xdut.dlb)
+ v(xdut.act) v(xdut.act18) v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2)
+ v(xdut.cb3) i(v.xcar.vic) i(vil) i(vpctl) i(v.xdut.vp_inpa) i(v.xdut.vp_inna) i(v.xdut.vp_inpb)
+ i(v.xdut.vp_innb) i(v.xdut.vp_vddlc) i(v.xdut.vp_drv) i(v.xdut.vp_wa) i(v.xdut.vp_wb)
+ i(v.xdut.xbridge.vsa) i(v.xdut.xbridge.vsb)
