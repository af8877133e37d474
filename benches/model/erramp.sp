* erramp: divider, transconductance, output resistance, vcl node capacitance, hold, ceiling and soft start
.param vo=3.3 ven=3.3 rsc=1e-3 vh=1.3 v_hold=2.3
.csparam vrefv={vref}
.csparam vholdv={v_hold}
Vdd vout 0 dc {vo}
Vref vref 0 {vref}
Ven en 0 dc {ven} pwl(0 0 100n 0 110n {vo})
Vpr vout vctl 0
Xb vctl 0 nca ncb ibe nd bias
Rca nca vctl 1meg
Rcb ncb vctl 1meg
Rd nd vctl 1meg
Xe vctl 0 vref ibe en vcl erramp

* the two on-levels' replicas on vcl, each from its own well at VOUT
xla vout vcl vout 0 vgla onlevel
xlb vout vcl vout 0 vglb onlevel

* vcl held by Vh through rsc when rsc is small; a test current for the .ac
Rsc vcl vh {rsc}
Vh vh 0 {vh}
Iac 0 vcl dc 0 ac 1

.save v(vcl) v(vout) v(xe.vs) v(xe.vt) i(Vh)
.control
* balance and transconductance: output held at vh, VOUT swept across the regulation point
dc Vdd 3.28 3.32 0.005
meas dc vmid when i(Vh)=0
meas dc vs_at find v(xe.vs) at=3.3
meas dc i_lo find i(Vh) at=3.295
meas dc i_hi find i(Vh) at=3.305
let div = vs_at/3.3
let gm = (i_lo - i_hi)/0.01/div
echo "vmid = $&vmid"
echo "div = $&div"
echo "ea_gm = $&gm"
set vmids = "$&vmid"

* output resistance: output moved 0.1 V either side of vh at the balance
alterparam vo = $vmids
reset
dc Vh 1.1 1.5 0.1
meas dc i_12 find i(Vh) at=1.2
meas dc i_14 find i(Vh) at=1.4
let rout = -0.2/(i_14 - i_12)
echo "ea_rout = $&rout"

* vcl node capacitance at 20 MHz, far above the Rz-Cc zero, output open at the balance
alterparam rsc=1e12
reset
ac lin 1 20meg 20meg
let cnode = imag(1/v(vcl))/(2*pi*frequency)
let cvcl = real(cnode)
echo "ea_cvcl = $&cvcl"

* ceiling: VOUT 0.1 V below the balance, output open
let vlow = $vmids - 0.1
alterparam vo = $&vlow
reset
op
let vclmax = v(vcl)
echo "vcl_max = $&vclmax"

* hold: en low at the hand-over level
alterparam vo = $&vholdv
alterparam ven = 0
reset
op
let vclhold = v(vcl)
echo "vcl_hold = $&vclhold"

* soft start: en rises at 105 ns with VOUT at the hand-over level; the target relaxes from the tap to vref
tran 20n 8u
meas tran vt0 find v(xe.vt) at=100n
let vt63 = vt0 + 0.632*(vrefv - vt0)
meas tran t63 when v(xe.vt)=vt63 cross=1 from=105n
let tss = t63 - 105n
echo "ea_tss = $&tss"
let sim_us = 8
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
