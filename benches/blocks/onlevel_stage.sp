* onlevel_stage: mean output current and peak switch current of the power stage against a fixed vcl, VOUT held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param amp=5.0 fc=14e6 lcoil=20n qcoil=30 vclv=1.2
.csparam fcv={fc}
.include ../../analog/bridge.spice
.include ../../analog/onlevel.spice
.include ../env.spice
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 ga gb wa wb vact bridge
xola wa vcl vout 0 vgla onlevel
xolb wb vcl vout 0 vglb onlevel
.include standin_ctl.spice
vo vout 0 3.3
vact vact 0 3.3
vvcl vcl 0 {vclv}
.ic v(vout)=3.3 v(wa)=3.3 v(wb)=3.3 v(ga)=3.3 v(gb)=3.3
.options method=gear reltol=3e-3
.save i(vo) v(ac1) v(ga) v(wa) v(vgla) i(v.xbr.vsa) i(vvcl)
.control
set vl = ( 0 0.85 0.9 1.0 1.2 1.4 1.6 1.8 2.0 )
foreach vv $vl
alterparam vclv=$vv
reset
let per = 1/fcv
let tend = 24*per
let t0 = 16*per
tran 0.2n $&tend 0 1n
meas tran iout avg i(vo) from=$&t0 to=$&tend
meas tran ipk max i(v.xbr.vsa) from=$&t0 to=$&tend
meas tran vglmin min v(vgla) from=$&t0 to=$&tend
meas tran vglmax max v(vgla) from=$&t0 to=$&tend
meas tran wmax max v(wa) from=$&t0 to=$&tend
echo "RESULT vcl=$vv iout_ma=$&iout ipk=$&ipk vglmin=$&vglmin vglmax=$&vglmax wmax=$&wmax"
end
.endc
.end
