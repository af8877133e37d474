* load_step: droop and recovery after a 1 to 20 mA step in 10 ns
.param amp=3.8 fc=14e6 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param t_step=0.4u   $ after the start has settled: 200 ns of steady load before the step are averaged
.param tstop={t_step+2.51u}
.csparam fcv={fc}
.csparam tstepv={t_step}
.csparam tstopv={tstop}
.param t_carrier=0   $ the carrier from t = 0
.include whole.spice
.param vcl_pre={vcl_op(vdd, amp, fc, 1e-3)} vout_pre={vout_op(vdd, amp, fc, 1e-3)}   $ the operating point of the 1 mA load before the step
.csparam vclv={vcl_pre}
.csparam voutv={vout_pre}
vstep step 0 pwl(0 0 {t_step} 0 {t_step+10n} 1)
bload nl 0 i=v(nl)*(1/3300 + (1/165 - 1/3300)*v(step))   $ the load resistor, 3.3 kohm to 165 ohm in 10 ns
.ic v(vout)={vout_pre} v(vload)={vout_pre} v(ac1)=0.5 v(ac2)=0.5 v(xdut.act)=3.3 v(xdut.act18)=0 v(xdut.xcore.vcl)={vcl_pre}
.save v(xdut.xcore.vcl) v(xdut.xbias.vn)
.tran 0.5n {tstop} 0 2n
.control
run
write load_step.raw
echo "fc = $&fcv" > load_step.txt
echo "t_step = $&tstepv" >> load_step.txt
echo "start v(vout) $&voutv 0.05 0" >> load_step.txt
echo "start v(vout) $&voutv 0.05 50" >> load_step.txt
echo "start v(xdut.xcore.vcl) $&vclv 0.1 50" >> load_step.txt
echo "start v(xdut.ga) $&voutv 0.1 0" >> load_step.txt
echo "start v(xdut.gb) $&voutv 0.1 0" >> load_step.txt
let sim_us = 1e6*tstopv
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
