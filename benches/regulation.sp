* regulation: output window and control current (specification, section 3: regulation.*)
*
* The whole circuit in the bench environment at {amp}, {iload}, {fc}, from a steady-state start (VOUT and VLOAD at
* 3.3 V, the coil at rest, the detector's outputs held low for the operating point so that the trim reset is
* released at the start). Simulated time (review finding R10): 4 us at 14 MHz, 6 us at 6 MHz. tools/measure.py
* finds the settled window (both codes settled, 1-us mean of v(VLOAD) moved < 5 mV over the previous us, at least
* 1 us and 6 cycles) and prints vout_min, vout_max, iq_ua (the control current over the window) and vac_max.
.param amp=3.8 fc=14e6 iload=20e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param tstop={fc > 1e7 ? 4e-6 : 6e-6}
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
.ic v(vout)=3.3 v(vload)=3.3 v(xdut.act)=0 v(xdut.act18)=0
.tran 0.5n {tstop} 0 2n
.control
run
write regulation.raw
echo "fc = $&fcv" > regulation.txt
.endc
.end
