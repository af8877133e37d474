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
* vcl and VOUT at the operating point of corner, amplitude, carrier and load (generated, tools/op_presets.py)
.include presets.spice
.nodeset v(xdut.xcore.xcmpa.px)={vdd} v(xdut.xcore.xcmpb.px)={vdd} v(xdut.pola)=0 v(xdut.polb)=0
