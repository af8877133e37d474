* bias_start: start-up of the bias block on a slow rail ramp from zero
.param ia=5u ib=5u ic=5u id=5u
vdd vout 0 dc 3.3 pwl(0 0 20u 3.3)
x1 vout 0 a b c d bias
vpa vout pa 0
xla a a pa pa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
vpb vout pb 0
xlb b b pb pb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
vpc vout pc 0
xlc c c pc pc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
vpd vout pd 0
xld d d pd pd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
.nodeset v(x1.vn)=0.9 v(x1.vp)=2.1 v(x1.su)=0
* ngspice starts a uic transient from the .nodeset values unless .ic says otherwise: zero state on the core nodes
.ic v(x1.vn)=0 v(x1.vp)=0 v(x1.su)=0
* worst relative error of the four outputs against their operating values (set from the .op below)
berr err 0 v=max(max(abs(i(vpa)/ia-1), abs(i(vpb)/ib-1)), max(abs(i(vpc)/ic-1), abs(i(vpd)/id-1)))
.save v(vout) v(err) i(vpa) i(vpb) i(vpc) i(vpd) i(vdd)
.control
op
let iop_a = i(vpa)
let iop_b = i(vpb)
let iop_c = i(vpc)
let iop_d = i(vpd)
let ibias_total_ua = -1e6*i(vdd)
print ibias_total_ua
alterparam ia = $&iop_a
alterparam ib = $&iop_b
alterparam ic = $&iop_c
alterparam id = $&iop_d
reset
tran 20n 60u uic
meas tran t21 when v(vout)=2.1 rise=1
let outside = time * (v(err) gt 0.1)
let tlast = vecmax(outside)
let start_us = 1000
if tlast < 59.9u
  let start_us = 1e6*(tlast - t21)
  if start_us < 0
    let start_us = 0
  end
end
print start_us
let sim_us = 60
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
