* startup: hand-over from body-diode to active rectification
.param amp=3.8 fc=14e6 iload=10e-3 vdd=1.8 vref=1.2 lcoil=20e-9 qcoil=30 lbond=1e-9 cload=100e-9
.param t_carrier=14u   $ the run proper starts at a carrier zero crossing after the threshold ramp (84 periods at 6 MHz, 196 at 14 MHz)
* the chatter count needs 5 us after act rises (0.06-0.10 us after the release at every corner in the sign-off run on
* 7b42dd9); measure.py refuses a run that ends sooner
.param tstop={t_carrier + 5.3u}
.param vhold=2.0                  $ VOUT before the release: below the falling threshold, so act stays low
.csparam fcv={fc}
.csparam tonv={t_carrier}
.csparam tstopv={tstop}
.include whole.spice
rld nl 0 {3.3/iload}
* The detector's rising threshold, measured in this run: a second bias and detector on their own rail vr, ramped
* slowly through the threshold while the coil is silent; vth samples vr until act_t rises, then holds it.
vr vr 0 pwl(0 0 1u 2.15 {t_carrier - 1u} 2.45 {tstop} 2.45)
xbias_t vr 0 nc_ca nc_cb nc_ea ib_t bias
rnca nc_ca vr 1meg   $ the copy's unused outputs, each held by a load to its rail (a floating drain left the operating point singular)
rncb nc_cb vr 1meg
rnce nc_ea vr 1meg
xdet_t vr 0 vref ib_t vddl act_t act18_t detector
bth 0 vth i = (v(act_t) < 0.5*v(vr)) ? 1e-2*(v(vr) - v(vth)) : 0
cth vth 0 10p
* The output held at vhold while the coil is silent, then preset to the threshold + 20 mV in the last 50 ns before
* the carrier starts (t_carrier), and released there: the rest of the circuit starts from its state at rest (trim reset, act low).
bset vset 0 v = (time < t_carrier - 50n) ? vhold : v(vth) + 0.02
bhold vload 0 i = (time < t_carrier) ? 10*(v(vload) - v(vset)) : 0
.ic v(vout)={vhold} v(vload)={vhold} v(ac1)=0.5 v(ac2)=0.5 v(xdut.act18)=0 v(vth)=0
.save v(act_t) v(vr) v(vth)
.tran 0.5n {tstop} 0 2n
.control
run
meas tran vth_rise find v(vth) at=$&tonv
let vpre = vth_rise + 0.02
write startup.raw
echo "fc = $&fcv" > startup.txt
echo "t_start = $&tonv" >> startup.txt
let ton_ns = 1e9*tonv
let t50_ns = ton_ns + 50
echo "start v(vout) $&vpre 0.03 $&ton_ns" >> startup.txt
echo "start v(xdut.act) 0 0.2 $&ton_ns" >> startup.txt
echo "start v(xdut.act18) 0 0.2 $&ton_ns" >> startup.txt
echo "start v(xdut.ga) $&vpre 0.1 $&ton_ns" >> startup.txt
echo "start v(xdut.gb) $&vpre 0.1 $&ton_ns" >> startup.txt
let sim_us = 1e6*tstopv
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
