* erramp_ac: the error amplifier alone, accuracy, gm, open-loop .ac, current, slew and en-low states
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/bias.spice
.include ../../analog/erramp.spice
.param vo=3.3 ven=3.3
Vdd  vout 0 dc {vo} ac 1 pwl(0 {vo} 20u {vo} 20.01u {vo+0.1} 60u {vo+0.1} 60.01u {vo-0.1} 100u {vo-0.1})
Vref vref 0 1.2
Ven  en 0 {ven}
Vpr  vout vctl 0
Xb   vout 0 nca ncb ibe nd bias
Rca nca vout 1meg
Rcb ncb vout 1meg
Rd  nd  vout 1meg
Xe   vctl 0 vref ibe en vcl erramp
Cl   vcl 0 1p
* short-circuit probe of the output current, connected by alterparam rsc (1e12 = open)
.param rsc=1e12
Rsc  vcl vh {rsc}
Vh   vh 0 1.3

.control
* (meas results live in their analysis' plot: each figure is kept in a variable and echoed at the end)
* 1) accuracy: vout where vcl = 1.3 V (output open, 1 pF)
dc Vdd 3.25 3.35 0.0002
meas dc vmid when v(vcl)=1.3
set vmid = "$&vmid"
* 2) gm: vcl held at 1.3 V
alterparam rsc=1e-3
reset
dc Vdd 3.29 3.31 0.001
meas dc i_lo find i(Vh) at=3.295
meas dc i_hi find i(Vh) at=3.305
let gm_uav = (i_lo - i_hi)/0.01*1e6
let gm_vs_uav = gm_uav*11/4
set gm_uav = "$&gm_uav"
set gm_vs_uav = "$&gm_vs_uav"
* 3) op and .ac at vout = vmid
alterparam rsc=1e12
alterparam vo = $vmid
reset
op
let vcl_op = v(vcl)
let i_ea_ua = i(Vpr)*1e6
set vcl_op = "$&vcl_op"
set i_ea_ua = "$&i_ea_ua"
ac dec 20 1 100meg
let g = vdb(vcl)
let ph = 180/pi*cph(vcl)
meas ac a0_db find g at=1
meas ac a100k_db find g at=100k
meas ac a400k_db find g at=400k
meas ac ph400k find ph at=400k
let g3 = a400k_db + 3
meas ac f_zero when g=g3 fall=1
let a0_vs_db = a0_db + 20*log10(11/4)
set a0_db = "$&a0_db"
set a0_vs_db = "$&a0_vs_db"
set a100k_db = "$&a100k_db"
set a400k_db = "$&a400k_db"
set ph400k = "$&ph400k"
set f_zero = "$&f_zero"
* 4) slew: vout +100 mV at 20 us (vcl falls), -100 mV at 60 us (vcl rises)
tran 10n 100u
meas tran vcl0 find v(vcl) at=19.9u
meas tran vclmin min v(vcl) from=20u to=60u
meas tran vclmax max v(vcl) from=60u to=100u
let lo1 = vclmin + 0.2*(vcl0 - vclmin)
let hi1 = vclmin + 0.8*(vcl0 - vclmin)
meas tran tf1 when v(vcl)=hi1 fall=1 from=20u
meas tran tf2 when v(vcl)=lo1 fall=1 from=20u
let slew_fall_vus = (hi1 - lo1)/(tf2 - tf1)*1e-6
let lo2 = vclmin + 0.2*(vclmax - vclmin)
let hi2 = vclmin + 0.8*(vclmax - vclmin)
meas tran tr1 when v(vcl)=lo2 rise=1 from=60u
meas tran tr2 when v(vcl)=hi2 rise=1 from=60u
let slew_rise_vus = (hi2 - lo2)/(tr2 - tr1)*1e-6
set vclmin = "$&vclmin"
set vclmax = "$&vclmax"
set slew_fall_vus = "$&slew_fall_vus"
set slew_rise_vus = "$&slew_rise_vus"
* 5) low rail (2.1 V, en high) and passive mode (en low, 3.3 V)
alterparam vo=2.1
reset
op
let vcl_at_2v1 = v(vcl)
let i_ea_2v1_ua = i(Vpr)*1e6
set vcl_at_2v1 = "$&vcl_at_2v1"
set i_ea_2v1_ua = "$&i_ea_2v1_ua"
alterparam vo=3.3
alterparam ven=0
reset
op
let vcl_en_low = v(vcl)
set vcl_en_low = "$&vcl_en_low"
echo "vmid = $vmid"
echo "gm_uav = $gm_uav"
echo "gm_vs_uav = $gm_vs_uav"
echo "vcl_op = $vcl_op"
echo "i_ea_ua = $i_ea_ua"
echo "a0_db = $a0_db"
echo "a0_vs_db = $a0_vs_db"
echo "a100k_db = $a100k_db"
echo "a400k_db = $a400k_db"
echo "ph400k = $ph400k"
echo "f_zero = $f_zero"
echo "vclmin = $vclmin"
echo "vclmax = $vclmax"
echo "slew_fall_vus = $slew_fall_vus"
echo "slew_rise_vus = $slew_rise_vus"
echo "vcl_at_2v1 = $vcl_at_2v1"
echo "i_ea_2v1_ua = $i_ea_2v1_ua"
echo "vcl_en_low = $vcl_en_low"
.endc
.end
