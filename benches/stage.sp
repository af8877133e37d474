* stage: mean output current of the power stage at the bottom and at the top of the error amplifier's vcl range (R19)
.param amp=3.8 fc=14e6 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 nlo=8 nhi=12 nav=4
.csparam fcv={fc}
.csparam nlov={nlo}
.csparam nhiv={nhi}
.csparam navv={nav}
.include env.spice
.include ../analog/bridge.spice
.include ../analog/comparator.spice
.include ../analog/driver.spice
.include ../analog/onlevel.spice
.include ../analog/erramp.spice
.include ../analog/logic_cosim.spice
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 ga gb wa wb vact bridge
xola wa vcl vout 0 vgla onlevel
xolb wb vcl vout 0 vglb onlevel
xcmpa ac1 vout vout 0 iba vact ca0 ca1 ca2 ca3 vddl drva pola dla wa drvb comparator
xcmpb ac2 vout vout 0 ibb vact cb0 cb1 cb2 cb3 vddl drvb polb dlb wb drva comparator
xdrva drva ga wa vgla vout 0 driver
xdrvb drvb gb wb vglb vout 0 driver
* trim logic released 20 ns after the start: the codes step from 15 as in the whole circuit
xlog vddl 0 dla dlb rst pola polb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 logic_cosim
iba iba 0 5u
ibb ibb 0 5u
vvddl vddl 0 {vdd}
vrst rst 0 pwl(0 0 20n 0 21n {vdd})
vo vout 0 3.3
vact vact 0 3.3
* the two ends of vcl, each from an error amplifier on its own 3.3 V with its target 0.1 V below / above the divided rail
xealo vea 0 reflo iblo vea vcl_lo erramp
xeahi vea 0 refhi ibhi vea vcl_hi erramp
vea vea 0 3.3
vreflo reflo 0 {vref-0.1}
vrefhi refhi 0 {vref+0.1}
iblo iblo 0 5u
ibhi ibhi 0 5u
vsel sel 0 pwl(0 0 {nlo/fc} 0 {nlo/fc+2n} 1)
bvcl vcl 0 v = v(vcl_lo) + (v(vcl_hi) - v(vcl_lo))*v(sel)
.ic v(wa)=3.3 v(wb)=3.3 v(ga)=3.3 v(gb)=3.3 v(vgla)=3.3 v(vglb)=3.3
.nodeset v(xbr.tga)=3.3 v(xbr.tgb)=3.3 v(xbr.xa)=0 v(xbr.xb)=0 v(xcmpa.px)={vdd} v(xcmpb.px)={vdd} v(pola)=0 v(polb)=0
.save i(vo) v(vcl) v(ac1) v(ac2) i(v.xbr.vsa) i(v.xbr.vsb)
.control
let per = 1/fcv
let t1 = nlov*per
let t0 = t1 - navv*per
let t3 = (nlov + nhiv)*per
let t2 = t3 - navv*per
tran 0.2n $&t3 0 1n
let sim_us = 1e6*t3
meas tran ilo avg i(vo) from=$&t0 to=$&t1
meas tran ihi avg i(vo) from=$&t2 to=$&t3
meas tran vcl_bottom_v avg v(vcl) from=$&t0 to=$&t1
meas tran vcl_top_v avg v(vcl) from=$&t2 to=$&t3
meas tran ipa max i(v.xbr.vsa) from=$&t2 to=$&t3
meas tran ipb max i(v.xbr.vsb) from=$&t2 to=$&t3
meas tran vac1 max v(ac1)
meas tran vac2 max v(ac2)
let stage_min_ma = 1000*ilo
let stage_max_ma = 1000*ihi
let ipk_top_ma = 1000*max(ipa, ipb)
let vac_max = max(vac1, vac2)
print stage_min_ma stage_max_ma vcl_bottom_v vcl_top_v ipk_top_ma vac_max
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
