* onlevel_stage: mean output current and peak switch current of the power stage at one fixed vcl, VOUT held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param amp=3.8 fc=14e6 vdd=1.8 lcoil=20e-9 qcoil=30 vclv=1.5 ncyc=10 nav=3 code=15
.csparam fcv={fc}
.csparam ncycv={ncyc}
.csparam navv={nav}
.include ../env.spice
.include ../../analog/bridge.spice
.include ../../analog/comparator.spice
.include ../../analog/driver.spice
.include ../../analog/onlevel.spice
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 ga gb wa wb vact bridge
xola wa vcl vout 0 vgla onlevel
xolb wb vcl vout 0 vglb onlevel
xcmpa ac1 vout vout 0 iba vact ca0 ca1 ca2 ca3 vddl drva pola dla wa drvb comparator
xcmpb ac2 vout vout 0 ibb vact cb0 cb1 cb2 cb3 vddl drvb polb dlb wb drva comparator
xdrva drva ga wa vgla vout 0 driver
xdrvb drvb gb wb vglb vout 0 driver
* trim codes held (15: where the logic holds them at 3.8 V, 14 MHz in the stage bench); both channels alike
bc0 ca0 0 v={vdd*(floor(code/1) - 2*floor(code/2))}
bc1 ca1 0 v={vdd*(floor(code/2) - 2*floor(code/4))}
bc2 ca2 0 v={vdd*(floor(code/4) - 2*floor(code/8))}
bc3 ca3 0 v={vdd*floor(code/8)}
vcb0 cb0 ca0 0
vcb1 cb1 ca1 0
vcb2 cb2 ca2 0
vcb3 cb3 ca3 0
iba iba 0 5u
ibb ibb 0 5u
vvddl vddl 0 {vdd}
vo vout 0 3.3
vact vact 0 3.3
vvcl vcl 0 {vclv}
.ic v(wa)=3.3 v(wb)=3.3 v(ga)=3.3 v(gb)=3.3 v(vgla)=3.3 v(vglb)=3.3
.nodeset v(xbr.tga)=3.3 v(xbr.tgb)=3.3 v(xbr.xa)=0 v(xbr.xb)=0
.options method=gear reltol=3e-3
.save i(vo) v(ac1) v(ac2) i(v.xbr.vsa) i(v.xbr.vsb) v(wa) v(vgla) v(ga) v(xola.r1) v(xola.x) v(drva)
.control
let per = 1/fcv
let tend = ncycv*per
let t0 = tend - navv*per
tran 0.2n $&tend 0 1n
meas tran iout avg i(vo) from=$&t0 to=$&tend
meas tran ipa max i(v.xbr.vsa) from=$&t0 to=$&tend
meas tran ipb max i(v.xbr.vsb) from=$&t0 to=$&tend
meas tran vac1 max v(ac1)
meas tran vac2 max v(ac2)
let vsg = v(wa) - v(vgla)
meas tran vsg_mean avg vsg from=$&t0 to=$&tend
let iout_ma = 1000*iout
let ipk_ma = 1000*max(ipa, ipb)
let vac_max = max(vac1, vac2)
print iout_ma ipk_ma vac_max vsg_mean
.endc
.end
