* gate: charge that one on-off cycle of high-side switch A's driver and on-level draw from VOUT and the well
.param wv=3.3 amp=3.8 fsw=14e6 iload=20e-3
.csparam t2v={2/fsw}
.csparam t3v={3/fsw}
vw w 0 {wv}
vvo vout 0 {wv}
vac1 ac1 0 {wv}
* vcl at the operating point of the efficiency bench (the presets that it starts from): the draw per cycle
* doubles between vcl 2.3 V and full drive at 2.5 V, mostly the on-level's own current
.include ../presets.spice
vcl vcl 0 {vcl_op(vdd, amp, fsw, iload)}

* drv from the comparator's NOR (~1 kohm, 0.3 ns edges): high for half a carrier period
vin drs 0 pulse(0 {wv} {0.25/fsw} 0.3n 0.3n {0.5/fsw-0.3n} {1/fsw})
rin drs drv 1k

xdr drv g w vgl vout 0 driver
xol w vcl vout 0 vgl onlevel
xbr ac1 0 vout 0 g wb w wb vout bridge

.save i(vw) i(vvo) v(g) v(w) v(vgl) v(drv) v(vcl)
.tran 0.05n {3/fsw}
.control
run
let idraw = -(i(vw) + i(vvo))
meas tran qcyc integ idraw from=$&t2v to=$&t3v
meas tran g_min min v(g) from=$&t2v to=$&t3v
meas tran g_max max v(g) from=$&t2v to=$&t3v
echo "qg_p = $&qcyc"
echo "gate_low = $&g_min"
echo "gate_high = $&g_max"
let vclv = v(vcl)[0]
echo "vcl_gate = $&vclv"
let sim_us = 1e6*t3v
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
