* erramp_loop_ac: the loop's .ac alone, the power stage as the gm and go that benches/loop.sp measured at one point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param fc=14e6 iload=20e-3 vref=1.2 lbond=1e-9 cload=100e-9 gm_ps=10m go_ps=1m vcl_op=1.5 iop=20m
.include ../../analog/erramp.spice
.include ../../analog/onlevel.spice
xea vo2 0 vref ib_ea vo2 vcl_ea erramp
iea ib_ea 0 5u
vvref vref 0 {vref}
xld1 vo2 vcl_ea vo2 0 gl1 onlevel
xld2 vo2 vcl_ea vo2 0 gl2 onlevel
lbrk vcl_ea vcl_br 1meg
cinj vcl_br inj 1
vinj inj 0 dc 0 ac 1
epin pin 0 vcl_br 0 1
lpd pin pl {(0.5/fc)**2/12/1n}
cpd pl pr 1n
rpd pr 0 {0.25/fc/1n}
bpd vcl_d 0 v = v(vcl_br) - 2*v(pr)
bps 0 vo2 i=iop + gm_ps*(v(vcl_d) - vcl_op) - go_ps*(v(vo2) - 3.3)
bkeep 0 vo2 i=0.1*max(0, 3.0 - v(vo2))
cdc2 vo2 ndc2 1n
rdc2 ndc2 0 0.3
lbw2 vo2 vl2 {lbond}
cld2 vl2 0 {cload}
rld2 vl2 0 {3.3/iload}
.nodeset v(vo2)=3.3 v(vcl_ea)={vcl_op} v(vcl_br)={vcl_op}
.options method=gear reltol=3e-3
.control
ac dec 40 1e3 1e8
let lg = -v(vcl_ea)/v(vcl_br)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fc_loop_hz when lgdb=0 fall=1
meas ac ph_c find lgph at=fc_loop_hz
let pm_deg = 180 + ph_c - 360*floor(ph_c/360 + 0.5)
print fc_loop_hz pm_deg
.endc
.end
