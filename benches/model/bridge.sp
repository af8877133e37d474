* bridge: on-resistances, low-side threshold, passive path and AC node charge of the power bridge
.param vo=3.3 vds=0.03 vpass=1.5
.csparam vov={vo}
.csparam vdsv={vds}
.csparam vpassv={vpass}
vhv hv 0 {vo}

* switch A on at Vsg = vo: AC1 on vo, gate at 0, VOUT vds below
vp1 p1 0 {vo}
vpo po 0 {vo-vds}
xp p1 0 po 0 0 hv hv hv hv bridge

* low side A: gate AC2 swept, vds across it, both high sides off
vn1 n1 0 {vds}
vn2 n2 0 {vo}
xn n1 n2 hv 0 hv hv hv hv hv bridge

* passive: act low, each gate on its well (the driver's pull-up with no supply), current forced into AC1
* against VOUT at vpass, the middle of the passive climb; the path runs through the drain-well diode and the
* well selector XS1A into the well, then the tie into VOUT, and the model takes it as one diode
idio 0 d1 dc 1m
vdo dvo 0 {vpass}
xd d1 0 dvo 0 dw dwb dw dwb 0 bridge

* low side's substrate path: current drawn out of AC1 below ground with the other node at ground, as at a cold
* start before either node turns the other's NMOS on; the drain-substrate junction and the channel's leak together
isb 0 s1 dc -1m
xs s1 0 hv 0 hv hv hv hv 0 bridge

* AC1 swung from 0 to VOUT with the other node low and everything off, as in the dead time
vc1 c1 0 dc 0 pwl(0 0 1n 0 11n {vo} 13n {vo})
xc c1 0 hv 0 hv hv hv hv hv bridge

.save i(v.xp.vsa) i(vn1) i(vc1) v(d1) v(dvo) v(c1) v(s1)
.control
op
let ronp = vdsv/i(v.xp.vsa)
let ronn = -vdsv/i(vn1)
echo "ron_p = $&ronp"
echo "ron_n = $&ronn"

* low-side conductance against its gate: the linear law over the gate's range in commutation and passive mode
dc vn2 0 3.4 0.05
let gn = -i(vn1)/vdsv
meas dc gn_a find gn at=1.2
meas dc gn_b find gn at=1.9
meas dc gn_c find gn at=2.6
meas dc gn_d find gn at=3.3
echo "vgs_a = 1.2"
echo "gn_a = $&gn_a"
echo "vgs_b = 1.9"
echo "gn_b = $&gn_b"
echo "vgs_c = 2.6"
echo "gn_c = $&gn_c"
echo "vgs_d = 3.3"
echo "gn_d = $&gn_d"

* passive path, 8 to 64 mA (the peaks of the passive climb)
dc idio 1m 65m 1m
let vd = v(d1) - v(dvo)
meas dc vd_a find vd at=8m
meas dc vd_b find vd at=16m
meas dc vd_c find vd at=32m
meas dc vd_d find vd at=64m
echo "id_a = 8e-3"
echo "vd_a = $&vd_a"
echo "id_b = 16e-3"
echo "vd_b = $&vd_b"
echo "id_c = 32e-3"
echo "vd_c = $&vd_c"
echo "id_d = 64e-3"
echo "vd_d = $&vd_d"

* substrate path, 8 to 64 mA
dc isb -1m -65m -1m
let vs = -v(s1)
meas dc vs_a find vs at=-8m
meas dc vs_b find vs at=-16m
meas dc vs_c find vs at=-32m
meas dc vs_d find vs at=-64m
echo "vs_a = $&vs_a"
echo "vs_b = $&vs_b"
echo "vs_c = $&vs_c"
echo "vs_d = $&vs_d"

* charge into AC1 over its swing
tran 0.01n 13n
meas tran qac integ i(vc1) from=0.5n to=12.5n
let cac = -qac/vov
echo "cac = $&cac"
let sim_us = 0.013
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
