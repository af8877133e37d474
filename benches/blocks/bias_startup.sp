* bias_startup: the bias block's start-up from a zero state on a 20 us rail ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/bias.spice

Vdd vout 0 dc 3.3 pwl(0 0 20u 3.3)
X1 vout 0 a b c d bias
Vpa vout pa 0
XLa a a pa pa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
Vpb vout pb 0
XLb b b pb pb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
Vpc vout pc 0
XLc c c pc pc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
Vpd vout pd 0
XLd d d pd pd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
* .nodeset steers the .op onto the running state; ngspice also applies nodesets as initial values of a
* uic transient, so .ic puts the core nodes back to the zero state for the start-up run.
.nodeset v(x1.vn)=0.9 v(x1.vp)=2.1 v(x1.su)=0
.ic v(x1.vn)=0 v(x1.vp)=0 v(x1.su)=0
* worst relative error of the four outputs against their operating values (set from the .op below)
.param ia=5u ib=5u ic=5u id=5u
Berr err 0 V = max(max(abs(i(Vpa)/ia-1), abs(i(Vpb)/ib-1)), max(abs(i(Vpc)/ic-1), abs(i(Vpd)/id-1)))
.save v(vout) v(err) i(Vpa) i(Vpb) i(Vpc) i(Vpd) i(Vdd)

.control
op
let iop_a = i(Vpa)
let iop_b = i(Vpb)
let iop_c = i(Vpc)
let iop_d = i(Vpd)
let iown = -i(Vdd) - iop_a - iop_b - iop_c - iop_d
let itot = -i(Vdd)
print iop_a iop_b iop_c iop_d iown itot
* guard: an op that failed to reach the running state (< 0.5 uA) leaves the reference at 5 uA
if (iop_a < 0.5u)
  echo "op not in the running state: reference 5 uA"
  let iop_a = 5u
  let iop_b = 5u
  let iop_c = 5u
  let iop_d = 5u
end
alterparam ia = $&iop_a
alterparam ib = $&iop_b
alterparam ic = $&iop_c
alterparam id = $&iop_d
reset
tran 20n 60u uic
meas tran t21 when v(vout)=2.1 rise=1
meas tran tlast when v(err)=0.1 cross=last
meas tran err_end find v(err) at=59.9u
meas tran iout_end find i(Vpa) at=59.9u
let start_us = 1000
if (err_end < 0.1)
  if (tlast > t21)
    let start_us = (tlast - t21)*1e6
  else
    let start_us = 0
  end
end
print start_us
.endc
.end
