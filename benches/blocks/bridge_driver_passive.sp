* bridge_driver_passive: power stage with act low (gates off, wells on vout): body-diode output
* 14 MHz, 3.8 V, 10 mA, act = 0; vout starts at 2.7 V; 50 carrier cycles; plan: ~2.75 V tt, ~2.5 V ss -40 C
* run: ngspice -b benches/blocks/bridge_driver_passive.sp   (ss: edit the .lib section to ss and .temp -40)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/bridge.spice
.include ../../analog/driver.spice

.param fc=14e6 amp=3.8 iload=10m vclv=3.3 actv=0 voff=0.05 ncyc=50
.param lc=20n cc={1/((2*3.14159265*fc)**2*lc)} rc={2*3.14159265*fc*lc/30}

* ---- coil: amp*sin -- L -- C -- R -- (probe) -> ac1 ; return at ac2 ----
vsrc n0 ac2 sin(0 {amp} {fc})
lcoil n0 n1 {lc}
ccoil n1 n2 {cc}
rcoil n2 n3 {rc}
vic n3 ac1 0

* ---- power stage; 0 V probes on each driver's supplies ----
XB ac1 ac2 vout 0 ga gb wa wb act bridge
vpwa wa wda 0
vpwb wb wdb 0
vpva vout vda 0
vpvb vout vdb 0
XDA drva ga wda vcl vda 0 driver
XDB drvb gb wdb vcl vdb 0 driver
vvcl vcl 0 {vclv}
bact act 0 v = {actv}*v(vout)

* ---- load: on-chip decap, 1 nH bond wire, 100 nF || R ----
cdec vout vdec 1n
rdec vdec 0 0.3   $ decap ESR (MOS channel)
lbond vout vload 1n
cload vload 0 100n
vil vload vl2 0
rload vl2 0 {3.3/iload}   $ 330 ohm: 10 mA at 3.3 V, ~8 mA at the diode output

* ---- ideal comparators (behavioural), standing in for the trimmed comparator: on at ac_x > vout - 20 mV once
*      armed (ac_x < vout - 0.2 V, >= 4.6 ns after the last turn-off); after a 3 ns blanking (bk) the channel is
*      'up' (pk) once its current passes ioff + 5 mA or ac_x passes vout + 0.3 V (current limit), then off when
*      both i_x < ioff and ac_x < vout + voff: the turn-off advance the trim settles to (current ~0 at channel
*      off); also off at i_x < 0. ix = the channel's coil current in V/A. 1 ns decision delay (0.8 ns line +
*      0.2 ns RC edge, smooth enough for the solver); drv = 0 with act low. Each state (st, pk, arm)
*      is regenerative when no condition drives it, so it cannot rest half-way ----
.subckt idealcmp acx vo ix drv actp voff=0.05 ioff=0.02
bst 0 st i = 2e-2*(((v(pk)>0.5 && v(acx)<v(vo)+voff && v(ix)<ioff) || (v(bk)>0.5 && v(ix)<0)) ? -v(st) : ((v(arm)>0.5 && v(acx)>v(vo)-0.02) ? (1-v(st)) : ((v(st)>0.5) ? (1-v(st)) : -v(st))))
cst st 0 1p
rst st 0 100meg
bpk 0 pk i = 2e-2*((v(st)<0.1) ? -v(pk) : ((v(bk)>0.5 && (v(ix)>ioff+0.005 || v(acx)>v(vo)+0.3)) ? (1-v(pk)) : ((v(pk)>0.5) ? (1-v(pk)) : -v(pk))))
cpk pk 0 1p
rpk pk 0 100meg
ebk sbk 0 st 0 1
rbk sbk bk 1k
cbk bk 0 4p
barm 0 arm i = 2e-2*((v(acx)<v(vo)-0.2 && v(tb)<0.1) ? (1-v(arm)) : ((v(st)>0.5) ? -v(arm) : ((v(arm)>0.5) ? (1-v(arm)) : -v(arm))))
carm arm 0 1p
rarm arm 0 100meg
etb stb 0 st 0 1
rtb stb tb 1k
ctb tb 0 2p
est sb 0 st 0 1
rsb sb si 50
tdl si 0 so 0 z0=50 td=0.8n
rso so 0 50
bdrv drv0 0 v = v(actp)*0.5*(1+tanh(20*(v(so)-0.25)))
rdrv drv0 drv 1k
cdrv drv 0 0.2p
.ends idealcmp
bixa ixa 0 v = i(vic)
bixb ixb 0 v = -i(vic)
XCA ac1 vout ixa drva act idealcmp voff={voff}
XCB ac2 vout ixb drvb act idealcmp voff={voff}

.ic v(vout)=2.7 v(vload)=2.7 v(xca.st)=0 v(xcb.st)=0 v(xca.arm)=0 v(xcb.arm)=0 v(xca.pk)=0 v(xcb.pk)=0 v(xca.bk)=0 v(xcb.bk)=0
.save v(ac1) v(ac2) v(vout) v(vload) v(ga) v(gb) v(wa) v(wb) v(drva) i(vic) i(vil) i(vpwa) i(vpwb) i(vpva) i(vpvb)
.options savecurrents=0 method=gear
.control
let per = 1/14e6
tran 20p 3.5714u 0 50p
let t1 = 3.5714u
let t0 = t1 - 10*per
let pout = v(vload)*i(vil)
let pin = v(ac1,ac2)*i(vic)
let pgd = v(wa)*i(vpwa) + v(wb)*i(vpwb) + v(vout)*(i(vpva)+i(vpvb))
meas tran poutm avg pout from=$&t0 to=$&t1
meas tran pinm avg pin from=$&t0 to=$&t1
meas tran pgdm avg pgd from=$&t0 to=$&t1
meas tran voutm avg v(vout) from=$&t0 to=$&t1
meas tran vloadm avg v(vload) from=$&t0 to=$&t1
meas tran ioutm avg i(vil) from=$&t0 to=$&t1
let t00 = t0 - 10*per
meas tran voutm_early avg v(vout) from=$&t00 to=$&t0
let eff = poutm/pinm
print eff poutm pinm pgdm voutm vloadm ioutm voutm_early
* w droop: how far the well falls below max(ac_x, vout)
let wdra = max(v(ac1),v(vout)) - v(wa)
let wdrb = max(v(ac2),v(vout)) - v(wb)
meas tran wdroop_a max wdra from=$&t0 to=$&t1
meas tran wdroop_b max wdrb from=$&t0 to=$&t1
* off gate: ac_x - g while the driver input is low (should stay < |Vtp|)
meas tran vac1_max max v(ac1) from=$&t0 to=$&t1
meas tran vac2_max max v(ac2) from=$&t0 to=$&t1
meas tran vac1_min min v(ac1) from=$&t0 to=$&t1
meas tran ga_min min v(ga) from=$&t0 to=$&t1
meas tran ga_max max v(ga) from=$&t0 to=$&t1
let gl = ga_min
let gh = ga_max
let g90 = gh - 0.9*(gh-gl)
let g10 = gh - 0.1*(gh-gl)
meas tran ga_fall trig v(ga) val=$&g10 fall=1 td=$&t0 targ v(ga) val=$&g90 fall=1 td=$&t0
meas tran ga_rise trig v(ga) val=$&g90 rise=1 td=$&t0 targ v(ga) val=$&g10 rise=1 td=$&t0
meas tran ipk max i(vic) from=$&t0 to=$&t1
.endc
.end
