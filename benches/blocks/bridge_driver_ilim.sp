* bridge_driver_ilim: current limit of the power stage: averaged output current against vcl
* 14 MHz, amp 5.0 V (3.8 V: bridge_driver_ilim38.sp, the same deck), vload held at 3.3 V by a source (behind the 1 nH wire),
* vcl stepped; 30 cycles a point, averaged over the last 10
* the vcl that gives 0.5 mA and 20 mA, and d<Iout>/d vcl (the stage transconductance), are read off the table
* run: ngspice -b benches/blocks/bridge_driver_ilim.sp   (3.8 V: bridge_driver_ilim38.sp)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/bridge.spice
.include ../../analog/driver.spice

.param fc=14e6 amp=5.0 iload=20m vclv=3.3 actv=1 voff=0.05 ncyc=50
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
rdec vdec 0 0.3   $ decap ESR (MOS channel): damps the 1 nH / 1 nF ring (Q ~3) that otherwise corrupts the vout reference
lbond vout vload 1n
vil vload vl2 0
vld vl2 0 3.3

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

.ic v(vout)=3.3 v(xca.st)=0 v(xcb.st)=0 v(xca.arm)=0 v(xcb.arm)=0 v(xca.pk)=0 v(xcb.pk)=0 v(xca.bk)=0 v(xcb.bk)=0   $ comparators start off
.save v(ac1) v(ac2) v(vout) v(vload) v(ga) v(gb) v(wa) v(wb) v(drva) v(xda.vgl) i(v.xb.vsa) i(v.xb.vsb) i(vic) i(vil) i(vpwa) i(vpwb) i(vpva) i(vpvb)
.options savecurrents=0 method=gear   $ gear: trapezoidal stalls (timestep too small at the coil node) at comparator edges
.control
let per = 1/14e6
let t1 = 30*per
let t0 = 20*per
foreach vv 0.6 0.8 1.0 1.2 1.3 1.4 1.5 1.7 2.2
alterparam vclv=$vv
reset
tran 0.5n 2.1428u
meas tran iout avg i(vil) from=$&t0 to=$&t1
write ilim_$vv.raw v(ac1) v(ac2) v(vout) v(ga) v(wa) v(drva) i(vic) i(vil) i(v.xb.vsa) v(xda.vgl)
meas tran vac_max max v(ac1) from=$&t0 to=$&t1
let pinv = v(ac1,ac2)*i(vic)
meas tran pin avg pinv from=$&t0 to=$&t1
echo "RESULT vcl=$vv iout=$&iout vac_max=$&vac_max pin=$&pin"
end
.endc

.end
