# Benches: a device named like a parameter

Cause: elements named lcoil and cload beside the parameters lcoil and cload made ngspice's expressions fail, and
`pi` is not defined under ngbehavior=hsa. Fix: elements renamed (ltank, cld, lbw), 2*pi written as a number.
