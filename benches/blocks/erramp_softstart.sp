* erramp_softstart: hand-over at 5.0 V from the transistor erramp and the stage's mean current against vcl
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/erramp.spice
.include ../../analog/onlevel.spice
.param fc=14e6 iload=10m gmst=35m von=1.25
xea vout 0 vref ib en vcl erramp
iea ib 0 5u
vvref vref 0 1.2
venr enr 0 pwl(0 0 20n 0 21n 1)
ben en 0 v = v(enr)*v(vout)
xl1 vout vcl vout 0 g1 onlevel
xl2 vout vcl vout 0 g2 onlevel
* power stage at 5.0 V as its cycle-averaged current against vcl (transistor runs: ~35 mA/V above ~1.25 V), lagged ~3 periods
evb vb 0 vcl 0 1
rlag vb vcld 1k
clag vcld 0 {3/fc/1k}
bstage 0 vout i = gmst*max(0, v(vcld) - von)
cdc vout ndc 1n
rdc ndc 0 0.3
lbw vout vl 1n
cld vl 0 100n
rld vl 0 {3.3/iload}
.ic v(vout)=2.32 v(vl)=2.32
.options method=gear reltol=3e-3
.control
tran 5n 20u
meas tran t32 when v(vl)=3.2 rise=1
meas tran vmax max v(vl)
meas tran vend avg v(vl) from=19u to=20u
meas tran imean_max max v(vcld)
meas tran vcl_max max v(vcl)
meas tran vcl_0 find v(vcl) at=10n
meas tran t_on when v(vcl)=1.25 rise=1
let imax_ma = 35*(imean_max-1.25)
echo "RESULT t32=$&t32 vmax=$&vmax vend=$&vend imax_ma=$&imax_ma vcl_0=$&vcl_0 vcl_max=$&vcl_max t_on=$&t_on"
.endc
.end
