* passive: body-diode output against the detector's rising threshold
.param amp=3.8 fc=14e6 iload=10e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.include env.spice
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 vout vout vout vout 0 bridge
lbw vout vload {lbond}
cld vload 0 {cload}
rld vload 0 {3.3/iload}
vvddl vddl 0 {vdd}
vvref vref 0 {vref}
vr vr 0 pwl(0 0 200u 3.3)
xbias_t vr 0 nc_ca nc_cb nc_ea ib_t bias
rnca nc_ca vr 1meg   $ the copy's unused outputs, each held by a load to its rail (a floating drain left the operating point singular)
rncb nc_cb vr 1meg
rnce nc_ea vr 1meg
xdet_t vr 0 vref ib_t vddl act_t act18_t detector
.ic v(vout)=2.6 v(vload)=2.6
.save v(vout) v(ac1) v(ac2) v(act_t) v(vr)
.control
alterparam coil_on = 0
reset
tran 100n 200u
meas tran t_rise when v(act_t)=1.15 rise=1
meas tran vth_rise find v(vr) at=t_rise
* the ramp's vectors are gone once the next transient is the current plot: keep the threshold in a variable
let vthr = vth_rise
set vth_s = "$&vthr"
alterparam coil_on = 1
reset
tran 0.5n 4u 0 2n
meas tran vout_passive avg v(vout) from=3u to=4u
meas tran vac1 max v(ac1)
meas tran vac2 max v(ac2)
let margin_mv = 1000*(vout_passive - $vth_s)
let vth_rise_v = $vth_s
let vac_max = max(vac1, vac2)
print margin_mv vth_rise_v vac_max
let sim_us = 204
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
