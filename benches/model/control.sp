* control: detector thresholds on a slow ramp of VOUT, and the quiescent current of bias, detector and error amplifier
Vdd vout 0 pwl(0 0 100u 3.3 110u 3.3 210u 0)
Vref vref 0 {vref}
Vdl vddl 0 {vdd}
Vpr vout vctl 0
Xb vctl 0 ibca ibcb ibe ibd bias
Xd vctl 0 vref ibd vddl act act18 detector
Xe vctl 0 vref ibe act vcl erramp

* the comparators' bias diodes, fed apart: their current is counted with the comparators
Vcb vcb 0 pwl(0 0 100u 3.3 110u 3.3 210u 0)
xca ibca ibca vcb vcb sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
xcb ibcb ibcb vcb vcb sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17

* act drives the bridge's act inverter, the error amplifier's en and the trim logic's bridge
Cact act 0 1p
C18 act18 0 0.2p
Bh hx 0 V = v(act) - 0.5*v(vout)
.save v(vout) v(act) v(hx) i(Vpr)

.control
tran 20n 210u
meas tran t_rise when v(hx)=0 rise=1 from=10u
meas tran t_fall when v(hx)=0 fall=1 from=110u to=200u
meas tran vth_rise find v(vout) at=t_rise
meas tran vth_fall find v(vout) at=t_fall
meas tran ictl avg i(Vpr) from=105u to=110u
echo "det_rise = $&vth_rise"
echo "det_fall = $&vth_fall"
echo "iq_ctl = $&ictl"
let sim_us = 210
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
