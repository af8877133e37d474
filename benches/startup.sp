* startup: hand-over from body-diode to active rectification
.param amp=3.8 fc=14e6 iload=10e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param vpreset=2.5 tstop=6u   $ act rises within ~1 us; the chatter count needs 5 us after it
.csparam fcv={fc}
.csparam tstopv={tstop}
.include whole.spice
rld nl 0 {3.3/iload}
* the detector's rising threshold, measured in this deck: a second bias and detector on a slow ramp of their rail
vr vr 0 pwl(0 0 200u 3.3)
xbias_t vr 0 nc_ca nc_cb nc_ea ib_t bias
xdet_t vr 0 vref ib_t vddl act_t act18_t detector
.save v(act_t) v(vr)
.ic v(vout)={vpreset} v(vload)={vpreset} v(ac1)=0.5 v(ac2)=0.5 v(xdut.act)=0 v(xdut.act18)=0
.control
alterparam coil_on = 0
reset
tran 100n 200u
meas tran t_rise when v(act_t)=1.15 rise=1
meas tran vth_rise find v(vr) at=t_rise
let vpre = vth_rise + 0.02
set vpre_s = "$&vpre"
alterparam vpreset = $vpre_s
alterparam coil_on = 1
reset
tran 0.5n $&tstopv 0 2n
write startup.raw
echo "fc = $&fcv" > startup.txt
echo "start v(vout) $vpre_s 0.05 0" >> startup.txt
echo "start v(xdut.act) 0 0.1 0" >> startup.txt
echo "start v(xdut.ga) $vpre_s 0.1 0" >> startup.txt
echo "start v(xdut.gb) $vpre_s 0.1 0" >> startup.txt
let sim_us = 200 + 1e6*tstopv
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
