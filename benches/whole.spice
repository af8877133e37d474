* whole: the top level in the bench environment of every whole-circuit bench (specification, section 3)
.include env.spice
.include probes.spice
.include ../analog/maprex.spice
xcar ac1 ac2 carrier t_on={t_carrier}
xdut ac1 ac2 vout vctl vddl vref 0 maprex
vpctl vout vctl 0
vvddl vddl 0 {vdd}
vvref vref 0 {vref}
lbw vout vload {lbond}
cld vload 0 {cload}
vil vload nl 0
* Preset start (review findings R18, R24; doc/benches.md): the carrier starts at its zero crossing, where the
* steady-state tank current crosses zero, with both AC nodes low (mid-commutation: no voltage across the bridge,
* none across the tank); each comparator's polarity keeper latch in a defined state (left to the operating point it
* sat metastable at ss -40 C, its d_cosim input bridge did not converge, and ngspice fell back to a transient
* operating point with VOUT at 0.4 V).
* vcl at the operating point of amplitude a, carrier f and load i (from the stage's current against vcl, loop bench)
.func vcl_op(a, f, i) {a < 4.4 ? (i > 5m ? (f > 1e7 ? 2.35 : 2.02) : (f > 1e7 ? 1.02 : 0.99)) : (i > 5m ? (f > 1e7 ? 1.55 : 1.35) : (f > 1e7 ? 0.93 : 0.86))}
.nodeset v(xdut.xcore.xcmpa.px)={vdd} v(xdut.xcore.xcmpb.px)={vdd} v(xdut.pola)=0 v(xdut.polb)=0
