* eff: efficiency, reverse charge and trim settling at 20 mA, 14 MHz (specification, section 3: eff.*)
*
* The whole circuit (every analog block as transistors, the trim logic in d_cosim) in the bench environment,
* from a steady-state start: VOUT and VLOAD at 3.3 V and the coil at rest, with the detector's outputs held low
* for the operating point, so that the run starts with the trim reset and its release (both codes at 15).
* 4 us = 56 carrier cycles (review finding R10: <= 4 us). tools/measure.py takes the figures from the raw file:
* eff_pct, rev_pct, settle_cycles, code_margin; for the review also vac_max (R11), the turn-on lag (R3), the
* trip-to-off delay (R4), the gate-drive power (R13) and the dl pulses per cycle (R6).
.param amp=3.8 fc=14e6 iload=20e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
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
.tran 0.5n 4u 0 2n
.control
run
write eff.raw
echo "fc = $&fcv" > eff.txt
.endc
.end
