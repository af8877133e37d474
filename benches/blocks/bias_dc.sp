* bias_dc: the bias block at DC, output current against port voltage at vout 3.3 and 2.1 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/bias.spice
.param vo=3.3 vp=1.5
Vdd vout 0 {vo}
X1  vout 0 a b c d bias
Va  a 0 {vp}
XLb b b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
XLc c c vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
XLd d d vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
.nodeset v(x1.vn)=0.9 v(x1.vp)=2.1 v(x1.su)=0
.control
op
let i_tot_ua = (-i(Vdd) - i(Va))*1e6
let i_out_ua = -i(Va)*1e6
let v_su = v(x1.su)
set i_tot_ua = "$&i_tot_ua"
set i_out_ua = "$&i_out_ua"
set v_su = "$&v_su"
dc Va 0.5 3.3 0.05
meas dc i05 find i(Va) at=0.5
meas dc i33 find i(Va) at=3.25
let i05_ua = -i05*1e6
let i33_ua = -i33*1e6
set i05_ua = "$&i05_ua"
set i33_ua = "$&i33_ua"
alterparam vo=2.1
reset
dc Va 0.5 2.1 0.05
meas dc j05 find i(Va) at=0.5
meas dc j21 find i(Va) at=2.05
let j05_ua = -j05*1e6
let j21_ua = -j21*1e6
set j05_ua = "$&j05_ua"
set j21_ua = "$&j21_ua"
echo "iout_port15_vout33_ua = $i_out_ua"
echo "i_total_ua = $i_tot_ua"
echo "v_su_running = $v_su"
echo "iout_port05_vout33_ua = $i05_ua"
echo "iout_port325_vout33_ua = $i33_ua"
echo "iout_port05_vout21_ua = $j05_ua"
echo "iout_port205_vout21_ua = $j21_ua"
.endc
.end
