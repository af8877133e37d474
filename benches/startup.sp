* startup: hand-over from body-diode to active rectification (specification, section 3: startup.*)
*
* First the detector's rising threshold is measured in this deck: a second bias and detector (xbias_t, xdet_t) on
* their own rail vr, ramped from 0 to 3.3 V in 200 us with the carrier silenced (act_t crossing half of its
* rising edge). Then the output is preset to that threshold + 20 mV, all other state from zero (the
* coil at rest, act and act18 low), 10 mA load, and the whole circuit runs until 5 us after act first rises.
* tools/measure.py prints active_us (the first carrier cycle in which both switches are turned on by their
* comparators) and chatter (mode changes within 5 us of the first rise of act).
.param amp=3.8 fc=14e6 iload=10e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param vpreset=2.5
.csparam fcv={fc}
.include env.spice
.include probes.spice
.include ../analog/maprex.spice
xcar ac1 ac2 carrier
xdut ac1 ac2 vout vctl vddl vref 0 maprex
vpctl vout vctl 0
vvddl vddl 0 {vdd}
vvref vref 0 {vref}
lbw vout vload {lbond}
cld vload 0 {cload}
vil vload nl 0
rld nl 0 {3.3/iload}
* threshold: the detector alone (with its bias) on a slow ramp
vr vr 0 pwl(0 0 200u 3.3)
xbias_t vr 0 nc_ca nc_cb nc_ea ib_t bias
xdet_t vr 0 vref ib_t vddl act_t act18_t detector
.save v(act_t) v(vr)
.ic v(vout)={vpreset} v(vload)={vpreset} v(xdut.act)=0 v(xdut.act18)=0
.control
alterparam coil_on = 0
reset
tran 100n 200u
meas tran t_rise when v(act_t)=1.15 rise=1
meas tran vth_rise find v(vr) at=t_rise
let vpre = vth_rise + 0.02
alterparam vpreset = $&vpre
alterparam coil_on = 1
reset
tran 0.5n 5.3u 0 2n
write startup.raw
echo "fc = $&fcv" > startup.txt
.endc
.end
