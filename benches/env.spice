* Bench environment of every whole-circuit bench (specification, section 3, "Bench environment").
*
* carrier: between ac1 and ac2 a sine of peak {amp} at {fc} in series with L = {lcoil}, C = 1/((2 pi fc)^2 lcoil)
* and R = 2 pi fc lcoil / {qcoil}, so that the open-circuit peak across AC1-AC2 is {amp}. vic measures the coil
* current into AC1. The 100 Mohm keeps the floating coil's DC level defined before the bridge conducts.
* coil_on = 0 (alterparam) silences the carrier, for a deck's slow detector ramp before its main transient.
.param coil_on=1
.subckt carrier ac1 ac2
vsrc src ac2 dc 0 sin(0 {amp*coil_on} {fc})
ltank src n1 {lcoil}
ctank n1 n2 {1/((6.283185307179586*fc)**2*lcoil)}
rtank n2 nr {6.283185307179586*fc*lcoil/qcoil}
vic nr ac1 0
rdc ac2 0 100meg
.ends carrier
