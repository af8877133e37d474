* erramp_softstart: hand-over at 5.0 V, estimated from the transistor erramp and the stage's mean current against vcl
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/erramp.spice
.include ../../analog/onlevel.spice
.param fc=14e6 iload=10m
xea vout 0 vref ib en vcl erramp
iea ib 0 5u
vvref vref 0 1.2
* en (0/vout) rises at 20 ns, with VOUT at the detector's rising threshold + 20 mV
venr enr 0 pwl(0 0 20n 0 21n 1)
ben en 0 v = v(enr)*v(vout)
* gate load of both onlevels on vcl
xl1 vout vcl vout 0 g1 onlevel
xl2 vout vcl vout 0 g2 onlevel
* power stage at 5.0 V as its cycle-averaged current against vcl (tt, VOUT held at 3.3 V: benches/blocks/onlevel_stage.sp),
* lagged by ~3 carrier periods; ipk is its peak switch current at that vcl
evb vb 0 vcl 0 1
rlag vb vcld 1k
clag vcld 0 {3/fc/1k}
bstage 0 vout i = 1m*((fc > 1e7) ? pwl(v(vcld), 0,0, 0.9,0, 1.0,1.5, 1.2,11.2, 1.4,28.3, 1.6,42.6, 1.8,54.0, 2.0,71.5, 2.2,89.9, 2.4,95.7)
+ : pwl(v(vcld), 0,0, 0.9,0, 1.0,1.6, 1.2,10.7, 1.4,22.9, 1.6,35.8, 1.8,48.8, 2.0,119.5, 2.2,245.8, 2.4,260))
bipk ipk 0 v = (fc > 1e7) ? pwl(v(vcld), 0,0, 0.9,0, 1.0,6.8, 1.2,36.6, 1.4,143, 1.6,148, 1.8,172, 2.0,200, 2.2,612, 2.4,680)
+ : pwl(v(vcld), 0,0, 0.9,0, 1.0,5.6, 1.2,28.0, 1.4,55.6, 1.6,84.5, 1.8,115, 2.0,299, 2.2,652, 2.4,700)
* output: on-chip decap with its ESR, bond wire, load
cdc vout ndc 1n
rdc ndc 0 0.3
lbw vout vl 1n
cld vl 0 100n
rld vl 0 {3.3/iload}
.ic v(vout)=2.32 v(vl)=2.32
.options method=gear reltol=3e-3
.control
foreach f 14e6 6e6
alterparam fc = $f
reset
tran 2n 12u
meas tran t32 when v(vl)=3.2 rise=1
meas tran vmax max v(vl) from=$&t32 to=12u
meas tran vend avg v(vl) from=11u to=12u
meas tran imean_max max i(bstage)
meas tran ipk_max_ma max v(ipk)
meas tran vcl_max max v(vcl)
meas tran vrz_max max v(xea.rz)
let over_mv = 1000*(vmax - vend)
let climb_us = 1e6*(t32 - 20n)
let imean_max_ma = -1000*imean_max
echo "RESULT fc=$f climb_us=$&climb_us imean_max_ma=$&imean_max_ma ipk_max_ma=$&ipk_max_ma over_mv=$&over_mv vend=$&vend vcl_max=$&vcl_max vrz_max=$&vrz_max"
end
.endc
.end
