* bridge_driver_unit: the driver alone into one 5 mm high-side PMOS (source = drain = w)
* edges (10-90 %), delays in -> g (50 %), gate-drive power at 14 MHz, on-level VGL against vcl
* run: ngspice -b benches/blocks/bridge_driver_unit.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/driver.spice
.param vo=3.3 vc=3.3 per=71.4n
vvout vout 0 {vo}
vw w 0 {vo}
vvcl vcl 0 {vc}
vin in 0 pulse(0 {vo} 10n 0.2n 0.2n {per/2-0.2n} {per})
XD in g w vcl vout 0 driver
* load: the switch gate, source/drain/well on w
XMP w g w w sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
.save v(g) v(in) v(xd.vgl) i(vw) i(vvout) v(xd.full)
.control
tran 10p 300n
meas tran t_on_d trig v(in) val=1.65 rise=2 targ v(g) val=1.65 fall=2
meas tran t_off_d trig v(in) val=1.65 fall=2 targ v(g) val=1.65 rise=1 td=110n
meas tran gmin min v(g) from=100n to=140n
meas tran vgl_on avg v(xd.vgl) from=120n to=130n
meas tran pw avg i(vw) from=81.4n to=224.2n
meas tran pv avg i(vvout) from=81.4n to=224.2n
let tf90 = 3.3 - 0.9*(3.3-gmin)
let tf10 = 3.3 - 0.1*(3.3-gmin)
meas tran tf trig v(g) val=tf10 fall=2 targ v(g) val=tf90 fall=2
meas tran tr trig v(g) val=tf90 rise=1 td=110n targ v(g) val=tf10 rise=1 td=110n
let pgd = -(pw+pv)*3.3
print pgd
.endc
.end
