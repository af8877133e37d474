* turnoff: turn-off delay, turn-on lag, offsets and dl pulses of the comparator, driver and switch
.param vdd=1.8 vo=3.3 vdl={vdd}
.param vtp={vdd < 1.75 ? 1.2 : (vdd > 1.85 ? 0.85 : 1.0)}   $ |Vtp| of the switch at ss -40 C / tt 27 C / ff 105 C (the corner's logic supply tells them apart)
.param mode=1 sr=0.1 sat=0 kt=0.42 ks=0.85 pk=0.25 ta=0.4 lc=20n ib=5u
Vvo vout 0 {vo}
Vinn inn 0 {vo}
Vvod voutd 0 {vo}
Vdl vddl 0 {vdl}
Ven en 0 {vo}
Ib ibias 0 {ib}
Vw1 w1 0 PWL(0.0000n -0.5 20.0000n -0.5 24.0000n {vo+0.07/kt} 34.0000n {vo+0.07/kt} 234.0000n {vo+(0.07-0.2)/kt} 238.0000n -0.5 258.0000n -0.5 262.0000n {vo+0.13/kt} 272.0000n {vo+0.13/kt} 472.0000n {vo+(0.13-0.2)/kt} 476.0000n -0.5 496.0000n -0.5 500.0000n {vo+0.19/kt} 510.0000n {vo+0.19/kt} 710.0000n {vo+(0.19-0.2)/kt} 714.0000n -0.5 734.0000n -0.5 738.0000n {vo+0.25/kt} 748.0000n {vo+0.25/kt} 948.0000n {vo+(0.25-0.2)/kt} 952.0000n -0.5 972.0000n -0.5 976.0000n {vo+0.3/kt} 986.0000n {vo+0.3/kt} 1186.0000n {vo+(0.3-0.2)/kt} 1190.0000n -0.5 1200.0000n -0.5)
Vw2 w2 0 PWL(0n -0.5 20n -0.5 24n {vo+sat*1.7+(1-sat)*ta/kt} 37n {vo+sat*1.7+(1-sat)*ta/kt} {(37+((sat*1.8+(1-sat)*(ta+0.25))/sr))*1n} {vo+sat*1.7+(1-sat)*ta/kt-sr*((sat*1.8+(1-sat)*(ta+0.25))/sr)/(sat*ks+(1-sat)*kt)} {(42+((sat*1.8+(1-sat)*(ta+0.25))/sr))*1n} -0.5 {(60+((sat*1.8+(1-sat)*(ta+0.25))/sr))*1n} -0.5)
Vw6 w6 0 PWL(0.0000n -0.5 10.0000n -0.5 14.0000n {vo} 14.8500n {vo+pk*0.15643} 15.7000n {vo+pk*0.30902} 16.5500n {vo+pk*0.45399} 17.4000n {vo+pk*0.58779} 18.2500n {vo+pk*0.70711} 19.1000n {vo+pk*0.80902} 19.9500n {vo+pk*0.89101} 20.8000n {vo+pk*0.95106} 21.6500n {vo+pk*0.98769} 22.5000n {vo+pk*1.00000} 23.3500n {vo+pk*0.98769} 24.2000n {vo+pk*0.95106} 25.0500n {vo+pk*0.89101} 25.9000n {vo+pk*0.80902} 26.7500n {vo+pk*0.70711} 27.6000n {vo+pk*0.58779} 28.4500n {vo+pk*0.45399} 29.3000n {vo+pk*0.30902} 30.1500n {vo+pk*0.15643} 31.0000n {vo+pk*0.00000} 31.8500n {vo+pk*-0.15643} 32.7000n {vo+pk*-0.30902} 33.5500n {vo+pk*-0.45399} 34.4000n {vo+pk*-0.58779} 38.4000n -0.5 81.4286n -0.5 85.4286n {vo} 86.2786n {vo+pk*0.15643} 87.1286n {vo+pk*0.30902} 87.9786n {vo+pk*0.45399} 88.8286n {vo+pk*0.58779} 89.6786n {vo+pk*0.70711} 90.5286n {vo+pk*0.80902} 91.3786n {vo+pk*0.89101} 92.2286n {vo+pk*0.95106} 93.0786n {vo+pk*0.98769} 93.9286n {vo+pk*1.00000} 94.7786n {vo+pk*0.98769} 95.6286n {vo+pk*0.95106} 96.4786n {vo+pk*0.89101} 97.3286n {vo+pk*0.80902} 98.1786n {vo+pk*0.70711} 99.0286n {vo+pk*0.58779} 99.8786n {vo+pk*0.45399} 100.7286n {vo+pk*0.30902} 101.5786n {vo+pk*0.15643} 102.4286n {vo+pk*0.00000} 103.2786n {vo+pk*-0.15643} 104.1286n {vo+pk*-0.30902} 104.9786n {vo+pk*-0.45399} 105.8286n {vo+pk*-0.58779} 109.8286n -0.5 152.8571n -0.5 156.8571n {vo} 157.7071n {vo+pk*0.15643} 158.5571n {vo+pk*0.30902} 159.4071n {vo+pk*0.45399} 160.2571n {vo+pk*0.58779} 161.1071n {vo+pk*0.70711} 161.9571n {vo+pk*0.80902} 162.8071n {vo+pk*0.89101} 163.6571n {vo+pk*0.95106} 164.5071n {vo+pk*0.98769} 165.3571n {vo+pk*1.00000} 166.2071n {vo+pk*0.98769} 167.0571n {vo+pk*0.95106} 167.9071n {vo+pk*0.89101} 168.7571n {vo+pk*0.80902} 169.6071n {vo+pk*0.70711} 170.4571n {vo+pk*0.58779} 171.3071n {vo+pk*0.45399} 172.1571n {vo+pk*0.30902} 173.0071n {vo+pk*0.15643} 173.8571n {vo+pk*0.00000} 174.7071n {vo+pk*-0.15643} 175.5571n {vo+pk*-0.30902} 176.4071n {vo+pk*-0.45399} 177.2571n {vo+pk*-0.58779} 181.2571n -0.5 224.2857n -0.5 228.2857n {vo} 229.1357n {vo+pk*0.15643} 229.9857n {vo+pk*0.30902} 230.8357n {vo+pk*0.45399} 231.6857n {vo+pk*0.58779} 232.5357n {vo+pk*0.70711} 233.3857n {vo+pk*0.80902} 234.2357n {vo+pk*0.89101} 235.0857n {vo+pk*0.95106} 235.9357n {vo+pk*0.98769} 236.7857n {vo+pk*1.00000} 237.6357n {vo+pk*0.98769} 238.4857n {vo+pk*0.95106} 239.3357n {vo+pk*0.89101} 240.1857n {vo+pk*0.80902} 241.0357n {vo+pk*0.70711} 241.8857n {vo+pk*0.58779} 242.7357n {vo+pk*0.45399} 243.5857n {vo+pk*0.30902} 244.4357n {vo+pk*0.15643} 245.2857n {vo+pk*0.00000} 246.1357n {vo+pk*-0.15643} 246.9857n {vo+pk*-0.30902} 247.8357n {vo+pk*-0.45399} 248.6857n {vo+pk*-0.58779} 252.6857n -0.5 295.7143n -0.5 299.7143n {vo} 300.5643n {vo+pk*0.15643} 301.4143n {vo+pk*0.30902} 302.2643n {vo+pk*0.45399} 303.1143n {vo+pk*0.58779} 303.9643n {vo+pk*0.70711} 304.8143n {vo+pk*0.80902} 305.6643n {vo+pk*0.89101} 306.5143n {vo+pk*0.95106} 307.3643n {vo+pk*0.98769} 308.2143n {vo+pk*1.00000} 309.0643n {vo+pk*0.98769} 309.9143n {vo+pk*0.95106} 310.7643n {vo+pk*0.89101} 311.6143n {vo+pk*0.80902} 312.4643n {vo+pk*0.70711} 313.3143n {vo+pk*0.58779} 314.1643n {vo+pk*0.45399} 315.0143n {vo+pk*0.30902} 315.8643n {vo+pk*0.15643} 316.7143n {vo+pk*0.00000} 317.5643n {vo+pk*-0.15643} 318.4143n {vo+pk*-0.30902} 319.2643n {vo+pk*-0.45399} 320.1143n {vo+pk*-0.58779} 324.1143n -0.5 367.1429n -0.5 371.1429n {vo} 371.9929n {vo+pk*0.15643} 372.8429n {vo+pk*0.30902} 373.6929n {vo+pk*0.45399} 374.5429n {vo+pk*0.58779} 375.3929n {vo+pk*0.70711} 376.2429n {vo+pk*0.80902} 377.0929n {vo+pk*0.89101} 377.9429n {vo+pk*0.95106} 378.7929n {vo+pk*0.98769} 379.6429n {vo+pk*1.00000} 380.4929n {vo+pk*0.98769} 381.3429n {vo+pk*0.95106} 382.1929n {vo+pk*0.89101} 383.0429n {vo+pk*0.80902} 383.8929n {vo+pk*0.70711} 384.7429n {vo+pk*0.58779} 385.5929n {vo+pk*0.45399} 386.4429n {vo+pk*0.30902} 387.2929n {vo+pk*0.15643} 388.1429n {vo+pk*0.00000} 388.9929n {vo+pk*-0.15643} 389.8429n {vo+pk*-0.30902} 390.6929n {vo+pk*-0.45399} 391.5429n {vo+pk*-0.58779} 395.5429n -0.5 438.5714n -0.5)
Bs vs 0 V = (abs(mode-1)<0.5)*v(w1) + (abs(mode-2)<0.5)*v(w2) + (abs(mode-6)<0.5)*v(w6)
* 2 ohm source in modes 1 and 2; in mode 6 a 20 nH coil whose current follows the 2 ohm source's until turn-off,
* then runs free against the AC node's 10 pF (early turn-off lifts AC_x above VOUT, late pulls it below)
Bsrc 0 ac I = (abs(mode-6)>0.5)*(v(vs)-v(ac))/2
Bfr fr 0 V = (abs(mode-6)<0.5)*((time>2.2500e-08)*(time<3.8400e-08) + (time>9.3929e-08)*(time<1.0983e-07) + (time>1.6536e-07)*(time<1.8126e-07) + (time>2.3679e-07)*(time<2.5269e-07) + (time>3.0821e-07)*(time<3.2411e-07) + (time>3.7964e-07)*(time<3.9554e-07))*(v(drv)<v(vout)/2)
Bct ct 0 V = v(fr)>0.5 ? v(vs) : v(ac) + 100*((abs(mode-6)<0.5)*(v(vs)-v(ac))/2 - i(Vlc))
Lc ct lcx {lc}
Vlc lcx ac 0
Cac ac 0 10p
Rdm ac acd 20
Cdm acd 0 20p
Vpin ac inpc 0
XMP ac g vsw w sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
Vsw vsw vpw 0
Vpw vpw 0 {vo}
Bw wsrc 0 V = 0.5*(v(ac)+v(vpw)+sqrt((v(ac)-v(vpw))^2+1e-4))
Rw wsrc w 5
Cw w vpw 4p
Bgl glsrc 0 V = sat*(v(w)-1.3)
Rgl glsrc vgl 20
Cgl vgl w 20p
Vk10 k10 0 PWL(0.0000n 0 243.0000n 0 243.5000n 0 481.0000n 0 481.5000n 0 719.0000n 0 719.5000n 0 957.0000n 0 957.5000n {vdl})
Vk60 k60 0 PWL(0.0000n 0 127.8571n 0 128.3571n 0 270.7143n 0 271.2143n {vdl})
Bc0 c0 0 V = (abs(mode-1)<0.5)*v(k10) + (abs(mode-6)<0.5)*v(k60) + (abs(mode-2)<0.5)*0
Vk11 k11 0 PWL(0.0000n 0 243.0000n 0 243.5000n 0 481.0000n 0 481.5000n 0 719.0000n 0 719.5000n 0 957.0000n 0 957.5000n {vdl})
Vk61 k61 0 PWL(0.0000n 0 127.8571n 0 128.3571n 0 270.7143n 0 271.2143n {vdl})
Bc1 c1 0 V = (abs(mode-1)<0.5)*v(k11) + (abs(mode-6)<0.5)*v(k61) + (abs(mode-2)<0.5)*0
Vk12 k12 0 PWL(0.0000n {vdl} 243.0000n {vdl} 243.5000n 0 481.0000n 0 481.5000n 0 719.0000n 0 719.5000n {vdl} 957.0000n {vdl} 957.5000n {vdl})
Vk62 k62 0 PWL(0.0000n 0 127.8571n 0 128.3571n 0 270.7143n 0 271.2143n {vdl})
Bc2 c2 0 V = (abs(mode-1)<0.5)*v(k12) + (abs(mode-6)<0.5)*v(k62) + (abs(mode-2)<0.5)*0
Vk13 k13 0 PWL(0.0000n 0 243.0000n 0 243.5000n 0 481.0000n 0 481.5000n {vdl} 719.0000n {vdl} 719.5000n {vdl} 957.0000n {vdl} 957.5000n {vdl})
Vk63 k63 0 PWL(0.0000n 0 127.8571n 0 128.3571n {vdl} 270.7143n {vdl} 271.2143n {vdl})
Bc3 c3 0 V = (abs(mode-1)<0.5)*v(k13) + (abs(mode-6)<0.5)*v(k63) + (abs(mode-2)<0.5)*v(vddl)
Vwk1 wk1 0 PWL(0.0000n 0 3.5765n 0 3.8765n {vo} 20.5765n {vo} 20.8765n 0 241.5765n 0 241.8765n {vo} 258.5765n {vo} 258.8765n 0 479.5765n 0 479.8765n {vo} 496.5765n {vo} 496.8765n 0 717.5765n 0 717.8765n {vo} 734.5765n {vo} 734.8765n 0 955.5765n 0 955.8765n {vo} 972.5765n {vo} 972.8765n 0)
Vwk2 wk2 0 PWL(0n {vo} 20.200n {vo} 20.500n 0)
Vwk6 wk6 0 PWL(0.0000n {vo} 11.0000n {vo} 11.3000n 0 65.4286n 0 65.7286n {vo} 82.4286n {vo} 82.7286n 0 136.8571n 0 137.1571n {vo} 153.8571n {vo} 154.1571n 0 208.2857n 0 208.5857n {vo} 225.2857n {vo} 225.5857n 0 279.7143n 0 280.0143n {vo} 296.7143n {vo} 297.0143n 0 351.1429n 0 351.4429n {vo} 368.1429n {vo} 368.4429n 0)
Bwk wk 0 V = (abs(mode-1)<0.5)*v(wk1) + (abs(mode-2)<0.5)*v(wk2) + (abs(mode-6)<0.5)*v(wk6)
X1 inpc inn vout 0 ibias en c0 c1 c2 c3 vddl drv pol dl w wk comparator
X2 drv g w vgl voutd 0 driver
Cpol pol 0 10f
Cdl dl 0 10f
Bgw gw 0 V = v(g) - v(w) + vtp
.save v(inn) v(inpc) v(g) v(w) v(gw) v(drv) v(dl) v(pol) v(vgl) v(x1.vbn) v(vs) v(fr) i(Vlc) i(vvo) i(vinn) i(vdl) i(ven) i(vpin)
.control
set sent = -999
let simt = 0
alterparam mode=1
reset
tran 0.2n 1200.0n
let simt = simt + 1200.0
meas tran vin find v(inn) at=1n
let th0 = $sent
meas tran th0 find v(inpc) when v(drv)=1.65 fall=1 from=272.0n to=472.0n
* the first segment (code 4) also wakes the comparator from rest; its threshold is not used by any figure
let th4 = $sent
meas tran th4 find v(inpc) when v(drv)=1.65 fall=1 from=34.0n to=234.0n
let th8 = $sent
meas tran th8 find v(inpc) when v(drv)=1.65 fall=1 from=510.0n to=710.0n
let th12 = $sent
meas tran th12 find v(inpc) when v(drv)=1.65 fall=1 from=748.0n to=948.0n
let th15 = $sent
meas tran th15 find v(inpc) when v(drv)=1.65 fall=1 from=986.0n to=1186.0n
let ok_th = (th0 gt 0) and (th8 gt 0) and (th15 gt 0)
if ok_th
  let adv0 = (th0 - vin)*1000
  let adv8 = (th8 - vin)*1000
  let adv15 = (th15 - vin)*1000
  let l1 = (adv8-adv0)/8
  let l2 = (adv15-adv8)/7
  let lsbmax = l1
  if l2 gt l1
    let lsbmax = l2
  end
  echo "adv0_mv = $&adv0"
  echo "adv15_mv = $&adv15"
  echo "lsb_mv_max = $&lsbmax"
  set thr8s = "$&th8"
else
  echo "thresholds not measured"
  let tdef = vin + 0.09
  set thr8s = "$&tdef"
end
set vins = "$&vin"
* ---- delay 100_tri ----
alterparam mode=2
alterparam sr=0.1
alterparam sat=0
alterparam ta=0.4
reset
tran 0.02n 66.5n
let simt = simt + 66.5
let tc = $sent
let tg = $sent
meas tran tc when v(inpc)=$thr8s fall=1 from=37n
meas tran tg when v(gw)=0 rise=1 from=37n
if (tc gt 0) and (tg gt 0)
  let d = (tg - tc)*1e9
  echo "toff_ns_100_tri = $&d"
else
  echo "toff_100_tri not measured"
end
let ti = $sent
let tn = $sent
meas tran ti when v(inpc)=$vins rise=1 from=20n
meas tran tn when v(gw)=0 fall=1 from=20n
if (ti gt 0) and (tn gt 0)
  let dn = (tn - ti)*1e9
  echo "ton_ns = $&dn"
else
  echo "ton not measured"
end
* ---- delay 20_tri ----
alterparam mode=2
alterparam sr=0.02
alterparam sat=0
alterparam ta=0.2
reset
tran 0.02n 82.5n
let simt = simt + 82.5
let tc = $sent
let tg = $sent
meas tran tc when v(inpc)=$thr8s fall=1 from=37n
meas tran tg when v(gw)=0 rise=1 from=37n
if (tc gt 0) and (tg gt 0)
  let d = (tg - tc)*1e9
  echo "toff_ns_20_tri = $&d"
else
  echo "toff_20_tri not measured"
end
* ---- delay 100_sat ----
alterparam mode=2
alterparam sr=0.1
alterparam sat=1
alterparam ta=0.4
reset
tran 0.02n 78.0n
let simt = simt + 78.0
let tc = $sent
let tg = $sent
meas tran tc when v(inpc)=$thr8s fall=1 from=37n
meas tran tg when v(gw)=0 rise=1 from=37n
if (tc gt 0) and (tg gt 0)
  let d = (tg - tc)*1e9
  echo "toff_ns_100_sat = $&d"
else
  echo "toff_100_sat not measured"
end
* ---- delay 20_sat ----
alterparam mode=2
alterparam sr=0.02
alterparam sat=1
alterparam ta=0.2
reset
tran 0.02n 150.0n
let simt = simt + 150.0
let tc = $sent
let tg = $sent
meas tran tc when v(inpc)=$thr8s fall=1 from=37n
meas tran tg when v(gw)=0 rise=1 from=37n
if (tc gt 0) and (tg gt 0)
  let d = (tg - tc)*1e9
  echo "toff_ns_20_sat = $&d"
else
  echo "toff_20_sat not measured"
end
* ---- 14 MHz AC_x from the coil model, codes 0,0,8,8,15,15: 3.8 V, triode ----
alterparam mode=6
alterparam sat=0
alterparam pk=0.25
reset
tran 0.05n 438.6n
let simt = simt + 438.6
let dlh = v(dl) gt 0.9
let n = length(dlh)
let ed = (dlh[1,n-1] - dlh[0,n-2]) gt 0.5
let tt = time[1,n-1]
let pmin = 99
let pmax = -1
let polok = 0
let ew = ed * ((tt gt 5.00n) and (tt lt 76.43n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=13.00n to=76.43n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=75.43n
let ilma = il*1000
echo "  cycle 0 (code 0): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
let ew = ed * ((tt gt 76.43n) and (tt lt 147.86n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=84.43n to=147.86n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=146.86n
let ilma = il*1000
echo "  cycle 1 (code 0): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
let ew = ed * ((tt gt 147.86n) and (tt lt 219.29n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=155.86n to=219.29n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=218.29n
let ilma = il*1000
echo "  cycle 2 (code 8): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
let ew = ed * ((tt gt 219.29n) and (tt lt 290.71n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=227.29n to=290.71n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=289.71n
let ilma = il*1000
echo "  cycle 3 (code 8): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
let ew = ed * ((tt gt 290.71n) and (tt lt 362.14n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=298.71n to=362.14n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=361.14n
let ilma = il*1000
echo "  cycle 4 (code 15): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
let ew = ed * ((tt gt 362.14n) and (tt lt 433.57n))
let np = mean(ew)*length(ew)
let td = $sent
meas tran td when v(drv)=1.65 fall=1 from=370.14n to=433.57n
let il = 0
if td gt 0
  meas tran il find i(Vlc) at=$&td
end
meas tran pl find v(pol) at=432.57n
let ilma = il*1000
echo "  cycle 5 (code 15): dl pulses $&np, coil current at turn-off $&ilma mA, pol $&pl V"
if (pl gt 0.9) eq (il gt 0)
  let polok = polok + 1
end
if np lt pmin
  let pmin = np
end
if np gt pmax
  let pmax = np
end
echo "dl_pulses_min = $&pmin"
echo "dl_pulses_max = $&pmax"
echo "  (pol agrees with the sign of the coil current at turn-off in $&polok of 6 cycles)"
meas tran ivo avg i(vvo) from=5.00n to=433.57n
meas tran iinn avg i(vinn) from=5.00n to=433.57n
meas tran ivdl avg i(vdl) from=5.00n to=433.57n
meas tran ien avg i(ven) from=5.00n to=433.57n
meas tran iinp avg i(vpin) from=5.00n to=433.57n
let i38 = (-ivo - iinn - ivdl - ien + iinp)*1e6
echo "  comparator current at 3.8 V, triode: $&i38 uA"
set i38s = "$&i38"
* ---- 14 MHz AC_x from the coil model, codes 0,0,8,8,15,15: 5.0 V, saturated ----
alterparam mode=6
alterparam sat=1
alterparam pk=1.9
reset
tran 0.05n 438.6n
let simt = simt + 438.6
meas tran ivo avg i(vvo) from=5.00n to=433.57n
meas tran iinn avg i(vinn) from=5.00n to=433.57n
meas tran ivdl avg i(vdl) from=5.00n to=433.57n
meas tran ien avg i(ven) from=5.00n to=433.57n
meas tran iinp avg i(vpin) from=5.00n to=433.57n
let i50 = (-ivo - iinn - ivdl - ien + iinp)*1e6
echo "  comparator current at 5.0 V, saturated: $&i50 uA"
set i50s = "$&i50"
let icmp = $i38s
if $i50s gt icmp
  let icmp = $i50s
end
echo "icmp_ua = $&icmp"
* ---- bias input open (no current into ibias), the 100 mV/ns triode and 20 mV/ns saturated ramps: the switch must stay off ----
alterparam mode=2
alterparam sr=0.1
alterparam sat=0
alterparam ta=0.4
alterparam ib=0
reset
tran 0.02n 66.5n
let simt = simt + 66.5
let vsgo = v(w) - v(g)
meas tran vsgo1 max vsgo from=5n
set vsgo1s = "$&vsgo1"
* and the 20 mV/ns ramp on the saturated on-level
alterparam sr=0.02
alterparam sat=1
alterparam ta=0.2
reset
tran 0.02n 150.0n
let simt = simt + 150.0
let vsgo = v(w) - v(g)
meas tran vsgo2 max vsgo from=5n
let vsgob = $vsgo1s
if vsgo2 gt vsgob
  let vsgob = vsgo2
end
echo "open_bias_vsg_v = $&vsgob"
let sim_us = simt/1000
print sim_us
shell $ROOT/tools/cpu_seconds.sh
.endc
.end
