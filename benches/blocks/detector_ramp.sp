* detector_ramp: the detector on a slow triangle of its rail, thresholds and act below them
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddl_v=1.80
.include ../../analog/bias.spice
.include ../../analog/detector.spice

Vdd  vout 0 pwl(0 0 100u 3.3 200u 0)
Vref vref 0 1.2
Vdl  vddl 0 {vddl_v}
* control current of the detector through a 0 V probe (vctl as in the top level)
Vpr  vout vctl 0
Xb   vout 0 nca ncb nea ibd bias
Rca nca vout 1meg
Rcb ncb vout 1meg
Rea nea vout 1meg
Xd   vctl 0 vref ibd vddl act act18 detector
Cact act 0 1p
C18  act18 0 0.2p
Bh   hx 0 V = v(act) - 0.5*v(vout)
.save v(vout) v(act) v(act18) v(hx) i(Vpr) v(xd.h) v(xd.o2)

.control
tran 20n 200u uic
meas tran t_rise when v(hx)=0 rise=1 from=10u
meas tran t_fall when v(hx)=0 fall=1 from=100u to=190u
meas tran vth_rise find v(vout) at=t_rise
meas tran vth_fall find v(vout) at=t_fall
let t_chk = t_rise - 0.3u
meas tran act_max_below max v(act) from=0 to=t_chk
meas tran act18_max_below max v(act18) from=0 to=t_chk
meas tran idet_hi avg i(Vpr) from=99u to=101u
meas tran idet_21 find i(Vpr) when v(vout)=2.2 rise=1
meas tran act18_hi find v(act18) at=100u
meas tran act18_end find v(act18) at=199u
meas tran act_end find v(act) at=199u
let idet_hi_ua = idet_hi*1e6
let idet_22_ua = idet_21*1e6
print vth_rise vth_fall act_max_below act18_max_below idet_hi_ua idet_22_ua act18_hi act18_end act_end
.endc
.end
