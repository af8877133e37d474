* coldstart: start from zero stored energy at 10 mA until the output reaches 3.2 V
.param amp=3.8 fc=14e6 iload=10e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param t_ramp={fc < 1e7 ? 20u : 1p}   $ envelope: over 20 us at 6 MHz, full amplitude from zero at 14 MHz
.param tmax=40u
.csparam fcv={fc}
.csparam tmaxv={tmax}
.include env.spice
.include ../analog/maprex.spice
xcar ac1 ac2 carrier_ramp t_ramp={t_ramp}
xdut ac1 ac2 vout vctl vddl vref 0 maprex
vpctl vout vctl 0
lbw vout vload {lbond}
cld vload 0 {cload}
vil vload nl 0
rld nl 0 {3.3/iload}

* Supplies from zero: VDDL through 1 ohm in 20 ns, so that act18 resets the logic; VREF behind 1 kohm and 10 pF
vvddl vddls 0 pwl(0 0 20n {vdd})
rvddl vddls vddl 1
vvref vrefs 0 {vref}
rvref vrefs vref 1k
cvref vref 0 10p

.save v(vload) v(vout) v(ac1) v(ac2) v(vddl) v(xdut.act) v(xdut.act18) v(xdut.xcore.vcl)
* every node from zero (no operating point, no .ic): zero stored energy
.tran 0.5n {tmax} 0 2n uic
.control
stop when v(vload) > 3.2
run
write coldstart.raw
echo "fc = $&fcv" > coldstart.txt
echo "t_max = $&tmaxv" >> coldstart.txt
let sim_us = 1e6*time[length(time)-1]
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
