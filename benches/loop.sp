* loop: phase margin and crossover of the error-amplifier loop (specification, section 3: loop.pm_deg; R7, R8)
.param amp=3.8 fc=14e6 iload=20e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param dvcl=60m dvo=50m gm_ps=10m go_ps=1m vcl_op=1.5 iop=20m
.param nhold={fc > 1e7 ? 10 : 8} nseg={fc > 1e7 ? 5 : 4} nav=3
.param t_hold={nhold/fc} t_seg={nseg/fc}
.csparam fcv={fc}
.csparam tholdv={t_hold}
.csparam tsegv={t_seg}
.csparam navv={nav}
.csparam dvclv={dvcl}
.csparam dvov={dvo}
.include env.spice
.include presets.spice
.param vcl0={vcl_op(vdd, amp, fc, iload)}   $ the preset: vcl settled in the regulation runs at this corner and condition
.include ../analog/bridge.spice
.include ../analog/comparator.spice
.include ../analog/driver.spice
.include ../analog/onlevel.spice
.include ../analog/erramp.spice
.include ../analog/logic_cosim.spice
* ---------------- part 1: the power stage with vcl forced, VOUT held at 3.3 V (then +dvo, -dvo)
xcar ac1 ac2 carrier
xbr ac1 ac2 vout 0 ga gb wa wb vact bridge
xola wa vcl vout 0 vgla onlevel
xolb wb vcl vout 0 vglb onlevel
xcmpa ac1 vout vout 0 iba vact ca0 ca1 ca2 ca3 vddl drva pola dla wa drvb comparator
xcmpb ac2 vout vout 0 ibb vact cb0 cb1 cb2 cb3 vddl drvb polb dlb wb drva comparator
xdrva drva ga wa vgla vout 0 driver
xdrvb drvb gb wb vglb vout 0 driver
xlog vddl 0 dla dlb rst pola polb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 logic_cosim
iba iba 0 5u
ibb ibb 0 5u
vvddl vddl 0 {vdd}
vrst rst 0 pwl(0 0 20n 0 21n {vdd})
vact vact 0 3.3
vo vout 0 pwl(0 3.3 {t_hold+2*t_seg} 3.3 {t_hold+2*t_seg+1n} {3.3+dvo} {t_hold+3*t_seg} {3.3+dvo}
+ {t_hold+3*t_seg+1n} {3.3-dvo})
* operating point: vcl held at the preset vcl0, where the regulation runs of the same corner and conditions settle,
* for t_hold (the on-level's amplitude sense and reservoir settle), then stepped by +-dvcl. An integrator that sought
* the load current here instead was misled by the start's charging of wells, gates and the amplitude sense and walked
* to the foot of the law (ss 5.0 V 14 MHz 0.5 mA: 0.76 V, no crossing; notes: loop-preset-op)
.ic v(wa)=3.3 v(wb)=3.3 v(ga)=3.3 v(gb)=3.3 v(vgla)=3.3 v(vglb)=3.3
vstep vs 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {dvcl} {t_hold+t_seg} {dvcl} {t_hold+t_seg+1n} {-dvcl}
+ {t_hold+2*t_seg} {-dvcl} {t_hold+2*t_seg+1n} 0)
bvcl vcl 0 v=max(0.3, min(2.6, {vcl0} + v(vs)))
* ---------------- part 2: the loop in .ac, broken at vcl (1 MH choke keeps the operating point)
xea vo2 0 vref ib_ea vo2 vcl_ea erramp
iea ib_ea 0 5u
vvref vref 0 {vref}
xld1 vo2 vcl_ea vo2 0 gl1 onlevel
xld2 vo2 vcl_ea vo2 0 gl2 onlevel
lbrk vcl_ea vcl_br 1meg
cinj vcl_br inj 1
vinj inj 0 dc 0 ac 1
* half a carrier period T of transport delay, 2nd-order Pade all-pass (1 - sT/2 + (sT)^2/12)/(1 + sT/2 + (sT)^2/12),
* built as the input less twice the resistor voltage of a series RLC with RC = T/2, LC = T^2/12 (linear at DC and in .ac)
epin pin 0 vcl_br 0 1
lpd pin pl {(0.5/fc)**2/12/1n}
cpd pl pr 1n
rpd pr 0 {0.25/fc/1n}
bpd vcl_d 0 v = v(vcl_br) - 2*v(pr)
bps 0 vo2 i=iop + gm_ps*(v(vcl_d) - vcl_op) - go_ps*(v(vo2) - 3.3)
* keeps the operating point off the unpowered solution (vo2 <= 0, amplifier off, stage off); no current above 3.0 V
bkeep 0 vo2 i=0.1*max(0, 3.0 - v(vo2))
cdc2 vo2 ndc2 1n
rdc2 ndc2 0 0.3
lbw2 vo2 vl2 {lbond}
cld2 vl2 0 {cload}
rld2 vl2 0 {3.3/iload}
* the act level shifter in the bridge starts decided (tie off): a metastable latch at the operating point corrupts the .ac
.nodeset v(xbr.tga)=3.3 v(xbr.tgb)=3.3 v(xbr.xa)=0 v(xbr.xb)=0 v(xcmpa.px)={vdd} v(xcmpb.px)={vdd} v(pola)=0 v(polb)=0 v(vo2)=3.3 v(vcl_ea)={vcl0} v(vcl_br)={vcl0}
.save v(vcl) i(vo) v(ac1) v(ac2) v(vcl_ea) v(vcl_br) v(vo2) v(ca0) v(ca1) v(ca2) v(ca3) v(cb0) v(cb1) v(cb2) v(cb3)
.control
let per = 1/fcv
let w = navv*per
let a0 = tholdv - w
let a1 = tholdv + tsegv - w
let b1 = tholdv + tsegv
let a2 = tholdv + 2*tsegv - w
let b2 = tholdv + 2*tsegv
let a3 = tholdv + 3*tsegv - w
let b3 = tholdv + 3*tsegv
let a4 = tholdv + 4*tsegv - w
let b4 = tholdv + 4*tsegv
tran 0.2n $&b4 0 1n
meas tran i0 avg i(vo) from=$&a0 to=$&tholdv
meas tran ip avg i(vo) from=$&a1 to=$&b1
meas tran im avg i(vo) from=$&a2 to=$&b2
meas tran iup avg i(vo) from=$&a3 to=$&b3
meas tran idn avg i(vo) from=$&a4 to=$&b4
meas tran vcl_op_v find v(vcl) at=$&tholdv
meas tran vac1 max v(ac1)
meas tran vac2 max v(ac2)
meas tran code_a avg v(ca3) from=$&a0 to=$&tholdv
let gm = (ip - im)/(2*dvclv)
let go = (idn - iup)/(2*dvov)
let gm_ps_ma_v = 1000*gm
let go_ps_ms = 1000*go
let iout_op_ma = 1000*i0
let vac_max = max(vac1, vac2)
print gm_ps_ma_v go_ps_ms iout_op_ma vcl_op_v vac_max
set gmv = $&gm_ps_ma_v
alterparam gm_ps = $&gm
alterparam go_ps = $&go
alterparam vcl_op = $&vcl_op_v
alterparam iop = $&i0
alterparam coil_on = 0
reset
ac dec 40 1e3 1e8
let lg = -v(vcl_ea)/v(vcl_br)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fc_loop_hz when lgdb=0 fall=1
meas ac ph_c find lgph at=fc_loop_hz
* a stage whose averaged transconductance came out negative makes the loop positive feedback at DC: a crossing
* there would read as a margin above 180 deg, so no margin is printed (the row then fails for want of a value)
if $gmv > 0
  let pm_deg = 180 + ph_c - 360*floor(ph_c/360 + 0.5)
  print fc_loop_hz pm_deg
else
  echo "loop: the stage's averaged transconductance is not positive ($gmv mA/V): no phase margin"
end
let sim_us = 1e6*(tholdv + 4*tsegv)
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
