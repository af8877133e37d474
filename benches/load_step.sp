* load_step: droop and recovery after a 1 to 20 mA step in 10 ns (specification, section 3: load_step.*)
*
* The whole circuit at {amp}, {fc}, from a steady-state start at 1 mA (VOUT, VLOAD at 3.3 V). At t_step the load
* resistor goes from 3.3 kohm to 165 ohm in 10 ns: a conductance ramp (bload, exactly the resistor's current at
* every instant), with 200 ns of steady load before the step and 2.5 us after it inside the 4 us budget (R10).
.param amp=3.8 fc=14e6 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param t_step=1.45e-6
.csparam fcv={fc}
.csparam tstepv={t_step}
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
vstep step 0 pwl(0 0 {t_step} 0 {t_step+10n} 1)
bload nl 0 i=v(nl)*(1/3300 + (1/165 - 1/3300)*v(step))
.ic v(vout)=3.3 v(vload)=3.3 v(xdut.act)=0 v(xdut.act18)=0
.tran 0.5n {t_step+2.51u} 0 2n
.control
run
write load_step.raw
echo "fc = $&fcv" > load_step.txt
echo "t_step = $&tstepv" >> load_step.txt
.endc
.end
