* loop: phase margin and crossover of the error-amplifier loop (specification, section 3: loop.pm_deg; R7, R8)
*
* Part 1, one transient (review finding R10): the power stage alone (bridge, both comparators with ideal 5 uA
* bias sinks, the trim logic, both drivers) in the bench environment with VOUT held at 3.3 V by a source and vcl
* forced: no error amplifier, bias or detector. Until t_hold a slow ideal integrator moves vcl until the mean
* output current (low-passed, 50 ns) equals the load current {iload}: the operating point. Then vcl is held and
* stepped by +dvcl and -dvcl, then VOUT by +dvo and -dvo. Means over whole carrier cycles at the end of each
* segment give the stage's transconductance gm_ps = dI/dvcl and output conductance go_ps = -dI/dVOUT.
* Part 2, .ac: the error amplifier as transistors, with the replica gate load of both drivers on vcl (R7), closes
* the loop through the stage: a current iop + gm_ps*(vcl delayed - vcl_op) - go_ps*(VOUT - 3.3), half a carrier
* period of transport delay (2nd-order Pade, XSPICE s_xfer), the on-chip decap with its ESR, the bond wire, the
* load capacitor and resistor. The loop is broken at vcl by a 1 MH choke that keeps the operating point; the loop
* gain is -v(vcl_ea)/v(vcl_br). Prints gm_ps_ma_v, go_ps_ms, vcl_op_v, fc_loop_hz (R8) and pm_deg.
.param amp=3.8 fc=14e6 iload=20e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param dvcl=20m dvo=20m gm_ps=10m go_ps=1m vcl_op=1.5 iop=20m
.param t_hold=2.0u t_seg=0.4u
.csparam fcv={fc}
.csparam tholdv={t_hold}
.csparam tsegv={t_seg}
.csparam dvclv={dvcl}
.csparam dvov={dvo}
.include env.spice
.include ../analog/logic_cosim.spice
* ---------------- part 1: the power stage with vcl forced
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 ga gb wa wb vact bridge
xcmpa ac1 vout vout 0 iba vact ca0 ca1 ca2 ca3 vddl drva pola dla comparator
xcmpb ac2 vout vout 0 ibb vact cb0 cb1 cb2 cb3 vddl drvb polb dlb comparator
xdrva drva ga wa vcl vout 0 driver
xdrvb drvb gb wb vcl vout 0 driver
xlogic vddl 0 dla dlb act18 pola polb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 logic_cosim
iba iba 0 5u
ibb ibb 0 5u
vvddl vddl 0 {vdd}
vact vact 0 pwl(0 0 5n 0 6n 3.3)
vact18 act18 0 pwl(0 0 5n 0 6n {vdd})
* VOUT held at 3.3 V (1 nF on-chip decap and its ESR as in the top level), +dvo and -dvo in the last two segments
vo vout 0 pwl(0 3.3 {t_hold+2*t_seg} 3.3 {t_hold+2*t_seg+1n} {3.3+dvo} {t_hold+3*t_seg} {3.3+dvo}
+ {t_hold+3*t_seg+1n} {3.3-dvo})
* integrator on the low-passed output current: d(vint)/dt = (iload - <I>)/(20 mA * 0.5 us), frozen at t_hold
bif ifo 0 v=i(vo)
rif ifo ifl 1k
cif ifl 0 50p
cint vint 0 1p
bint 0 vint i={(time < t_hold) ? 1p*(iload - v(ifl))/(20m*0.5u) : 0}
rint vint 0 1e15
.ic v(vint)=1.2 v(ifl)={iload}
vstep vs 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {dvcl} {t_hold+t_seg} {dvcl} {t_hold+t_seg+1n} {-dvcl}
+ {t_hold+2*t_seg} {-dvcl} {t_hold+2*t_seg+1n} 0)
bvcl vcl 0 v=max(0, min(3.3, v(vint) + v(vs)))
* ---------------- part 2: the loop in .ac
xea vo2 0 vref ib_ea vo2 vcl_ea erramp
iea ib_ea 0 5u
vvref vref 0 {vref}
xld1 0 gl1 vo2 vcl_ea vo2 0 driver
xld2 0 gl2 vo2 vcl_ea vo2 0 driver
lbrk vcl_ea vcl_br 1meg
cinj vcl_br inj 1
vinj inj 0 dc 0 ac 1
apade vcl_br vcl_d pade
.model pade s_xfer(in_offset=0 gain=1 num_coeff=[{(0.5/fc)**2/12} {-0.25/fc} 1]
+ den_coeff=[{(0.5/fc)**2/12} {0.25/fc} 1] int_ic=[0 0] denormalized_freq=1)
bps 0 vo2 i=iop + gm_ps*(v(vcl_d) - vcl_op) - go_ps*(v(vo2) - 3.3)
cdc2 vo2 ndc2 1n
rdc2 ndc2 0 0.3
lbw2 vo2 vl2 {lbond}
cld2 vl2 0 {cload}
rld2 vl2 0 {3.3/iload}
.save v(vcl) v(vint) i(vo) v(ac1) v(ac2) v(vcl_ea) v(vcl_br) v(vo2)
.control
tran 0.5n 3.6u 0 2n
let per = 1/fcv
let w = floor(0.25u/per)*per
let a0 = tholdv - w
let a1 = tholdv + tsegv - w
let b1 = tholdv + tsegv
let a2 = tholdv + 2*tsegv - w
let b2 = tholdv + 2*tsegv
let a3 = tholdv + 3*tsegv - w
let b3 = tholdv + 3*tsegv
let a4 = tholdv + 4*tsegv - w
let b4 = tholdv + 4*tsegv
meas tran i0 avg i(vo) from=$&a0 to=$&tholdv
meas tran ip avg i(vo) from=$&a1 to=$&b1
meas tran im avg i(vo) from=$&a2 to=$&b2
meas tran iup avg i(vo) from=$&a3 to=$&b3
meas tran idn avg i(vo) from=$&a4 to=$&b4
meas tran vcl_op_v find v(vint) at=$&tholdv
meas tran vac1 max v(ac1)
meas tran vac2 max v(ac2)
let gm = (ip - im)/(2*dvclv)
let go = (idn - iup)/(2*dvov)
let gm_ps_ma_v = 1000*gm
let go_ps_ms = 1000*go
let iout_op_ma = 1000*i0
let vac_max = max(vac1, vac2)
print gm_ps_ma_v go_ps_ms iout_op_ma vac_max
alterparam gm_ps = $&gm
alterparam go_ps = $&go
alterparam vcl_op = $&vcl_op_v
alterparam iop = $&i0
reset
ac dec 40 1e3 1e8
let lg = -v(vcl_ea)/v(vcl_br)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fc_loop_hz when lgdb=0 fall=1
meas ac ph_c find lgph at=fc_loop_hz
let pm_deg = 180 + ph_c
print pm_deg
.endc
.end
