* env: the coil and carrier of every whole-circuit bench (specification, section 3, bench environment)
.param coil_on=1
.subckt carrier ac1 ac2 t_on=0   $ t_on: the carrier starts at its zero crossing at t_on (the startup bench holds it silent before)
vsrc src ac2 dc 0 sin(0 {amp*coil_on} {fc} {t_on})
ltank src n1 {lcoil}
ctank n1 n2 {1/((6.283185307179586*fc)**2*lcoil)}
rtank n2 nr {6.283185307179586*fc*lcoil/qcoil}
vic nr ac1 0
rdc ac2 0 100meg
.ends carrier

* The carrier's envelope rising linearly from zero over t_ramp (cold start; t_ramp = 1p is full amplitude from zero)
.subckt carrier_ramp ac1 ac2 t_ramp=20u
bsrc src ac2 v = amp*min(1, time/t_ramp)*sin(6.283185307179586*fc*time)
ltank src n1 {lcoil}
ctank n1 n2 {1/((6.283185307179586*fc)**2*lcoil)}
rtank n2 nr {6.283185307179586*fc*lcoil/qcoil}
vic nr ac1 0
rdc ac2 0 100meg
.ends carrier_ramp
