* regulation: output window and control current
.param amp=3.8 fc=14e6 iload=20e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
* simulated time: the definition's floor (codes settled, 1 us of settling of the 1-us mean, a 1-us window); at 5.0 V,
* 14 MHz and 20 mA 0.8 us more, for the loop's slow tail where the stage's current changes little over vcl (notes:
* regulation-5v-preset); at 3.8 V and 20 mA 4.2 us (14 MHz) and 5.0 us (6 MHz): the codes trim down from their reset
* value 15 and settle at 2.2-2.7 us, and the loop then recovers the first microsecond's sag (sign-off run on 48a3eb3)
.param tstop={amp > 4.4 ? (iload > 5m ? (fc > 1e7 ? 4.0u : 3.2u) : 3.2u) : (iload > 5m ? (fc > 1e7 ? 4.2u : 5.0u) : 3.2u)}
.csparam fcv={fc}
.csparam tstopv={tstop}
.param t_carrier=0   $ the carrier from t = 0
.include whole.spice
.param vcl_pre={vcl_op(vdd, amp, fc, iload)} vout_pre={vout_op(vdd, amp, fc, iload)}   $ the operating point (presets.spice)
.csparam vclv={vcl_pre}
.csparam voutv={vout_pre}
rld nl 0 {3.3/iload}
.ic v(vout)={vout_pre} v(vload)={vout_pre} v(ac1)=0.5 v(ac2)=0.5 v(xdut.act)=3.3 v(xdut.act18)=0 v(xdut.xcore.vcl)={vcl_pre}
.save v(xdut.xcore.vcl) v(xdut.xbias.vn)
.tran 0.5n {tstop} 0 2n
.control
run
write regulation.raw
echo "fc = $&fcv" > regulation.txt
echo "start v(vout) $&voutv 0.05 0" >> regulation.txt
echo "start v(vout) $&voutv 0.05 50" >> regulation.txt
echo "start v(xdut.xcore.vcl) $&vclv 0.1 50" >> regulation.txt
echo "start v(xdut.ga) $&voutv 0.1 0" >> regulation.txt
echo "start v(xdut.gb) $&voutv 0.1 0" >> regulation.txt
let sim_us = 1e6*tstopv
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
