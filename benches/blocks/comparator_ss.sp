* comparator -- characterisation bench (ss, -40 C, vout = 2.1 V, vddl = 1.71 V)
* Ideal surroundings: vout and inn (Kelvin) from one DC source, 5 uA sunk from ibias (the bias block's output),
* en high, 50 fF on drv (driver input), 10 fF on pol and dl. inp comes from one of three ideal waveforms (mode):
*  1: AC_x of one channel at 14 MHz: -0.5 V, 3 ns rise through VOUT, VOUT + 55 mA x 1 ohm x half sine (17 ns),
*     3 ns of reverse current, fall to -0.5 V; codes 15,15,8,8,0,0,15,15 (code set while the switch is off).
*     Prints per cycle: turn-on lag (crossing -> drv at vout/2), turn-off time from the current zero
*     (negative = early), dl pulses in the cycle, pol at the cycle end; mean currents of the code-15 cycles.
*  2: slow ramps: up from inn-0.14 V (armed) -> turn-on level; down from inn+0.25 V (on) -> turn-off level,
*     at codes 0, 8, 15; run at slopes sr and sr/4, and extrapolated to zero slope (lag ~ sqrt(slope)).
*  3: steps of 20 mV overdrive around the extrapolated levels (code 8): on from 50 mV below, off from 100 mV above.
* Run: ngspice -b benches/blocks/comparator_ss.sp  (needs .spiceinit with num_threads=1)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include ../../analog/comparator.spice
.param vo=2.1 vdl=1.71 mode=1 sr=2m vlead=0.04 vadv=0.08
.option method=gear
Vvo vout 0 {vo}
Vinn inn 0 {vo}
Vdl vddl 0 {vdl}
Ven en 0 {vo}
Ib ibias 0 5u
* inp: selected ideal waveform, through a 0 V probe (its current counts)
Vw1 w1 0 PWL(0.0000n -0.5 33.0000n -0.5 33.0001n -0.5 36.0000n {vo+0.055*0.00000} 37.0000n {vo+0.055*0.18375} 38.0000n {vo+0.055*0.36124} 39.0000n {vo+0.055*0.52643} 40.0000n {vo+0.055*0.67370} 41.0000n {vo+0.055*0.79802} 42.0000n {vo+0.055*0.89516} 43.0000n {vo+0.055*0.96183} 44.0000n {vo+0.055*0.99573} 45.0000n {vo+0.055*0.99573} 46.0000n {vo+0.055*0.96183} 47.0000n {vo+0.055*0.89516} 48.0000n {vo+0.055*0.79802} 49.0000n {vo+0.055*0.67370} 50.0000n {vo+0.055*0.52643} 51.0000n {vo+0.055*0.36124} 52.0000n {vo+0.055*0.18375} 53.0000n {vo+0.055*0.00000} 54.0000n {vo-0.055*0.18375} 55.0000n {vo-0.055*0.36124} 56.0000n {vo-0.055*0.52643} 59.0000n -0.5 104.4286n -0.5 107.4286n {vo+0.055*0.00000} 108.4286n {vo+0.055*0.18375} 109.4286n {vo+0.055*0.36124} 110.4286n {vo+0.055*0.52643} 111.4286n {vo+0.055*0.67370} 112.4286n {vo+0.055*0.79802} 113.4286n {vo+0.055*0.89516} 114.4286n {vo+0.055*0.96183} 115.4286n {vo+0.055*0.99573} 116.4286n {vo+0.055*0.99573} 117.4286n {vo+0.055*0.96183} 118.4286n {vo+0.055*0.89516} 119.4286n {vo+0.055*0.79802} 120.4286n {vo+0.055*0.67370} 121.4286n {vo+0.055*0.52643} 122.4286n {vo+0.055*0.36124} 123.4286n {vo+0.055*0.18375} 124.4286n {vo+0.055*0.00000} 125.4286n {vo-0.055*0.18375} 126.4286n {vo-0.055*0.36124} 127.4286n {vo-0.055*0.52643} 130.4286n -0.5 175.8571n -0.5 178.8571n {vo+0.055*0.00000} 179.8571n {vo+0.055*0.18375} 180.8571n {vo+0.055*0.36124} 181.8571n {vo+0.055*0.52643} 182.8571n {vo+0.055*0.67370} 183.8571n {vo+0.055*0.79802} 184.8571n {vo+0.055*0.89516} 185.8571n {vo+0.055*0.96183} 186.8571n {vo+0.055*0.99573} 187.8571n {vo+0.055*0.99573} 188.8571n {vo+0.055*0.96183} 189.8571n {vo+0.055*0.89516} 190.8571n {vo+0.055*0.79802} 191.8571n {vo+0.055*0.67370} 192.8571n {vo+0.055*0.52643} 193.8571n {vo+0.055*0.36124} 194.8571n {vo+0.055*0.18375} 195.8571n {vo+0.055*0.00000} 196.8571n {vo-0.055*0.18375} 197.8571n {vo-0.055*0.36124} 198.8571n {vo-0.055*0.52643} 201.8571n -0.5 247.2857n -0.5 250.2857n {vo+0.055*0.00000} 251.2857n {vo+0.055*0.18375} 252.2857n {vo+0.055*0.36124} 253.2857n {vo+0.055*0.52643} 254.2857n {vo+0.055*0.67370} 255.2857n {vo+0.055*0.79802} 256.2857n {vo+0.055*0.89516} 257.2857n {vo+0.055*0.96183} 258.2857n {vo+0.055*0.99573} 259.2857n {vo+0.055*0.99573} 260.2857n {vo+0.055*0.96183} 261.2857n {vo+0.055*0.89516} 262.2857n {vo+0.055*0.79802} 263.2857n {vo+0.055*0.67370} 264.2857n {vo+0.055*0.52643} 265.2857n {vo+0.055*0.36124} 266.2857n {vo+0.055*0.18375} 267.2857n {vo+0.055*0.00000} 268.2857n {vo-0.055*0.18375} 269.2857n {vo-0.055*0.36124} 270.2857n {vo-0.055*0.52643} 273.2857n -0.5 318.7143n -0.5 321.7143n {vo+0.055*0.00000} 322.7143n {vo+0.055*0.18375} 323.7143n {vo+0.055*0.36124} 324.7143n {vo+0.055*0.52643} 325.7143n {vo+0.055*0.67370} 326.7143n {vo+0.055*0.79802} 327.7143n {vo+0.055*0.89516} 328.7143n {vo+0.055*0.96183} 329.7143n {vo+0.055*0.99573} 330.7143n {vo+0.055*0.99573} 331.7143n {vo+0.055*0.96183} 332.7143n {vo+0.055*0.89516} 333.7143n {vo+0.055*0.79802} 334.7143n {vo+0.055*0.67370} 335.7143n {vo+0.055*0.52643} 336.7143n {vo+0.055*0.36124} 337.7143n {vo+0.055*0.18375} 338.7143n {vo+0.055*0.00000} 339.7143n {vo-0.055*0.18375} 340.7143n {vo-0.055*0.36124} 341.7143n {vo-0.055*0.52643} 344.7143n -0.5 390.1429n -0.5 393.1429n {vo+0.055*0.00000} 394.1429n {vo+0.055*0.18375} 395.1429n {vo+0.055*0.36124} 396.1429n {vo+0.055*0.52643} 397.1429n {vo+0.055*0.67370} 398.1429n {vo+0.055*0.79802} 399.1429n {vo+0.055*0.89516} 400.1429n {vo+0.055*0.96183} 401.1429n {vo+0.055*0.99573} 402.1429n {vo+0.055*0.99573} 403.1429n {vo+0.055*0.96183} 404.1429n {vo+0.055*0.89516} 405.1429n {vo+0.055*0.79802} 406.1429n {vo+0.055*0.67370} 407.1429n {vo+0.055*0.52643} 408.1429n {vo+0.055*0.36124} 409.1429n {vo+0.055*0.18375} 410.1429n {vo+0.055*0.00000} 411.1429n {vo-0.055*0.18375} 412.1429n {vo-0.055*0.36124} 413.1429n {vo-0.055*0.52643} 416.1429n -0.5 461.5714n -0.5 464.5714n {vo+0.055*0.00000} 465.5714n {vo+0.055*0.18375} 466.5714n {vo+0.055*0.36124} 467.5714n {vo+0.055*0.52643} 468.5714n {vo+0.055*0.67370} 469.5714n {vo+0.055*0.79802} 470.5714n {vo+0.055*0.89516} 471.5714n {vo+0.055*0.96183} 472.5714n {vo+0.055*0.99573} 473.5714n {vo+0.055*0.99573} 474.5714n {vo+0.055*0.96183} 475.5714n {vo+0.055*0.89516} 476.5714n {vo+0.055*0.79802} 477.5714n {vo+0.055*0.67370} 478.5714n {vo+0.055*0.52643} 479.5714n {vo+0.055*0.36124} 480.5714n {vo+0.055*0.18375} 481.5714n {vo+0.055*0.00000} 482.5714n {vo-0.055*0.18375} 483.5714n {vo-0.055*0.36124} 484.5714n {vo-0.055*0.52643} 487.5714n -0.5 533.0000n -0.5 536.0000n {vo+0.055*0.00000} 537.0000n {vo+0.055*0.18375} 538.0000n {vo+0.055*0.36124} 539.0000n {vo+0.055*0.52643} 540.0000n {vo+0.055*0.67370} 541.0000n {vo+0.055*0.79802} 542.0000n {vo+0.055*0.89516} 543.0000n {vo+0.055*0.96183} 544.0000n {vo+0.055*0.99573} 545.0000n {vo+0.055*0.99573} 546.0000n {vo+0.055*0.96183} 547.0000n {vo+0.055*0.89516} 548.0000n {vo+0.055*0.79802} 549.0000n {vo+0.055*0.67370} 550.0000n {vo+0.055*0.52643} 551.0000n {vo+0.055*0.36124} 552.0000n {vo+0.055*0.18375} 553.0000n {vo+0.055*0.00000} 554.0000n {vo-0.055*0.18375} 555.0000n {vo-0.055*0.36124} 556.0000n {vo-0.055*0.52643} 559.0000n -0.5)
Vw2 w2 0 PWL(0n {vo-0.5} {(0+30)*1n} {vo-0.5} {(0+30+0.2)*1n} {vo-0.14} {(0+30+0.2+0.16/sr)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5+0.2)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2)*1n} {vo-0.14} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2)*1n} {vo-0.14} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5)*1n} {vo+0.02} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20)*1n} {vo+0.25} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5)*1n} {vo-0.05} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+0.2)*1n} {vo-0.5} {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+0.2+10)*1n} {vo-0.5})
Vw3 w3 0 PWL(0n {vo-0.5} 30n {vo-0.5} 30.2n {vo-vlead-0.05} 60n {vo-vlead-0.05} 60.05n {vo-vlead+0.02} 80n {vo-vlead+0.02} 80.2n {vo+vadv+0.1} 120n {vo+vadv+0.1} 120.05n {vo+vadv-0.02} 140n {vo+vadv-0.02} 140.2n {vo-0.5} 160n {vo-0.5})
Bin bin 0 V = (mode==1)*v(w1) + (mode==2)*v(w2) + (mode==3)*v(w3)
Vpin bin inp 0
Vk0 k0 0 PWL(0.0000n 0 6.0000n 0 6.5000n 1.71 77.4286n 1.71 77.9286n 1.71 148.8571n 1.71 149.3571n 0 220.2857n 0 220.7857n 0 291.7143n 0 292.2143n 0 363.1429n 0 363.6429n 0 434.5714n 0 435.0714n 1.71 506.0000n 1.71 506.5000n 1.71)
Vq0 q0 0 PWL(0n 0 {(0+1)*1n} 0 {(0+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 1.71)
Bc0 c0 0 V = (mode==1)*v(k0) + (mode==2)*v(q0) + (mode==3)*0
Vk1 k1 0 PWL(0.0000n 0 6.0000n 0 6.5000n 1.71 77.4286n 1.71 77.9286n 1.71 148.8571n 1.71 149.3571n 0 220.2857n 0 220.7857n 0 291.7143n 0 292.2143n 0 363.1429n 0 363.6429n 0 434.5714n 0 435.0714n 1.71 506.0000n 1.71 506.5000n 1.71)
Vq1 q1 0 PWL(0n 0 {(0+1)*1n} 0 {(0+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 1.71)
Bc1 c1 0 V = (mode==1)*v(k1) + (mode==2)*v(q1) + (mode==3)*0
Vk2 k2 0 PWL(0.0000n 0 6.0000n 0 6.5000n 1.71 77.4286n 1.71 77.9286n 1.71 148.8571n 1.71 149.3571n 0 220.2857n 0 220.7857n 0 291.7143n 0 292.2143n 0 363.1429n 0 363.6429n 0 434.5714n 0 435.0714n 1.71 506.0000n 1.71 506.5000n 1.71)
Vq2 q2 0 PWL(0n 0 {(0+1)*1n} 0 {(0+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 1.71)
Bc2 c2 0 V = (mode==1)*v(k2) + (mode==2)*v(q2) + (mode==3)*0
Vk3 k3 0 PWL(0.0000n 0 6.0000n 0 6.5000n 1.71 77.4286n 1.71 77.9286n 1.71 148.8571n 1.71 149.3571n 1.71 220.2857n 1.71 220.7857n 1.71 291.7143n 1.71 292.2143n 0 363.1429n 0 363.6429n 0 434.5714n 0 435.0714n 1.71 506.0000n 1.71 506.5000n 1.71)
Vq3 q3 0 PWL(0n 0 {(0+1)*1n} 0 {(0+1.5)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 0 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 1.71 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1)*1n} 1.71 {(0+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+30+0.2+0.16/sr+5+0.2+30+0.2+20+0.3/sr+5+1.5)*1n} 1.71)
Bc3 c3 0 V = (mode==1)*v(k3) + (mode==2)*v(q3) + (mode==3)*1.71
X1 inp inn vout 0 ibias en c0 c1 c2 c3 vddl drv pol dl comparator
Cdrv drv 0 50f
Cpol pol 0 10f
Cdl dl 0 10f
.save v(inp) v(drv) v(dl) v(pol) i(vvo) i(vinn) i(vdl) i(vpin)
.control
* ---- mode 1: rectifier waveform ----
alterparam mode=1
reset
tran 0.02n 576.43n
meas tran ton0 when v(drv)=1.05 rise=1 from=5.0n to=75.42857142857143n
meas tran tof0 when v(drv)=1.05 fall=1 from=5.0n to=75.42857142857143n
meas tran pl0 find v(pol) at=75.92857142857143n
let lag0 = (ton0 - 36.0n)*1e9
let tz0 = (tof0 - 53.0n)*1e9
meas tran ton1 when v(drv)=1.05 rise=1 from=76.42857142857143n to=146.85714285714286n
meas tran tof1 when v(drv)=1.05 fall=1 from=76.42857142857143n to=146.85714285714286n
meas tran pl1 find v(pol) at=147.35714285714286n
let lag1 = (ton1 - 107.42857142857143n)*1e9
let tz1 = (tof1 - 124.42857142857143n)*1e9
meas tran ton2 when v(drv)=1.05 rise=1 from=147.85714285714286n to=218.28571428571428n
meas tran tof2 when v(drv)=1.05 fall=1 from=147.85714285714286n to=218.28571428571428n
meas tran pl2 find v(pol) at=218.78571428571428n
let lag2 = (ton2 - 178.85714285714286n)*1e9
let tz2 = (tof2 - 195.85714285714286n)*1e9
meas tran ton3 when v(drv)=1.05 rise=1 from=219.28571428571428n to=289.7142857142857n
meas tran tof3 when v(drv)=1.05 fall=1 from=219.28571428571428n to=289.7142857142857n
meas tran pl3 find v(pol) at=290.2142857142857n
let lag3 = (ton3 - 250.28571428571428n)*1e9
let tz3 = (tof3 - 267.2857142857143n)*1e9
meas tran ton4 when v(drv)=1.05 rise=1 from=290.7142857142857n to=361.14285714285717n
meas tran tof4 when v(drv)=1.05 fall=1 from=290.7142857142857n to=361.14285714285717n
meas tran pl4 find v(pol) at=361.64285714285717n
let lag4 = (ton4 - 321.7142857142857n)*1e9
let tz4 = (tof4 - 338.7142857142857n)*1e9
meas tran ton5 when v(drv)=1.05 rise=1 from=362.14285714285717n to=432.5714285714286n
meas tran tof5 when v(drv)=1.05 fall=1 from=362.14285714285717n to=432.5714285714286n
meas tran pl5 find v(pol) at=433.0714285714286n
let lag5 = (ton5 - 393.14285714285717n)*1e9
let tz5 = (tof5 - 410.14285714285717n)*1e9
meas tran ton6 when v(drv)=1.05 rise=1 from=433.57142857142856n to=504.0n
meas tran tof6 when v(drv)=1.05 fall=1 from=433.57142857142856n to=504.0n
meas tran pl6 find v(pol) at=504.5n
let lag6 = (ton6 - 464.57142857142856n)*1e9
let tz6 = (tof6 - 481.57142857142856n)*1e9
meas tran ton7 when v(drv)=1.05 rise=1 from=505.0n to=575.4285714285714n
meas tran tof7 when v(drv)=1.05 fall=1 from=505.0n to=575.4285714285714n
meas tran pl7 find v(pol) at=575.9285714285714n
let lag7 = (ton7 - 536.0n)*1e9
let tz7 = (tof7 - 553.0n)*1e9
meas tran ivo avg i(vvo) from=433.57142857142856n to=576.4285714285714n
meas tran iinn avg i(vinn) from=433.57142857142856n to=576.4285714285714n
meas tran iinp avg i(vpin) from=433.57142857142856n to=576.4285714285714n
meas tran ivdl avg i(vdl) from=433.57142857142856n to=576.4285714285714n
let ua_vo=-ivo*1e6
let ua_inn=-iinn*1e6
let ua_inp=iinp*1e6
let ua_vdl=-ivdl*1e6
let itot = ua_vo+ua_inn+ua_inp+ua_vdl
let dlh = v(dl) gt 0.855
let n = length(dlh)
let ed = (dlh[1,n-1] - dlh[0,n-2]) gt 0.5
echo "cycle code lag_on(ns) off_from_current_zero(ns) dl_pulses pol(V)" 
let win = (time[1,n-1] gt 5.0n) and (time[1,n-1] lt 76.42857142857143n)
let ew = ed * win
let np0 = mean(ew)*length(ew)
echo "0 15 $&lag0 $&tz0 $&np0 $&pl0"
let win = (time[1,n-1] gt 76.42857142857143n) and (time[1,n-1] lt 147.85714285714286n)
let ew = ed * win
let np1 = mean(ew)*length(ew)
echo "1 15 $&lag1 $&tz1 $&np1 $&pl1"
let win = (time[1,n-1] gt 147.85714285714286n) and (time[1,n-1] lt 219.28571428571428n)
let ew = ed * win
let np2 = mean(ew)*length(ew)
echo "2 8 $&lag2 $&tz2 $&np2 $&pl2"
let win = (time[1,n-1] gt 219.28571428571428n) and (time[1,n-1] lt 290.7142857142857n)
let ew = ed * win
let np3 = mean(ew)*length(ew)
echo "3 8 $&lag3 $&tz3 $&np3 $&pl3"
let win = (time[1,n-1] gt 290.7142857142857n) and (time[1,n-1] lt 362.14285714285717n)
let ew = ed * win
let np4 = mean(ew)*length(ew)
echo "4 0 $&lag4 $&tz4 $&np4 $&pl4"
let win = (time[1,n-1] gt 362.14285714285717n) and (time[1,n-1] lt 433.5714285714286n)
let ew = ed * win
let np5 = mean(ew)*length(ew)
echo "5 0 $&lag5 $&tz5 $&np5 $&pl5"
let win = (time[1,n-1] gt 433.57142857142856n) and (time[1,n-1] lt 505.0n)
let ew = ed * win
let np6 = mean(ew)*length(ew)
echo "6 15 $&lag6 $&tz6 $&np6 $&pl6"
let win = (time[1,n-1] gt 505.0n) and (time[1,n-1] lt 576.4285714285714n)
let ew = ed * win
let np7 = mean(ew)*length(ew)
echo "7 15 $&lag7 $&tz7 $&np7 $&pl7"
echo "mean currents over the last 2 cycles (code 15), uA: vout $&ua_vo inn $&ua_inn inp $&ua_inp vddl $&ua_vdl total $&itot"

* ---- mode 2: threshold ramps at sr and sr/4 ----
alterparam mode=2
alterparam sr=2m
reset
tran 0.1n 972.000n
meas tran la0 find v(inp) when v(drv)=1.05 rise=1 from=30.200n
meas tran da0 find v(inp) when v(drv)=1.05 fall=1 from=165.600n
meas tran la8 find v(inp) when v(drv)=1.05 rise=1 from=350.800n
meas tran da8 find v(inp) when v(drv)=1.05 fall=1 from=486.200n
meas tran la15 find v(inp) when v(drv)=1.05 rise=1 from=671.400n
meas tran da15 find v(inp) when v(drv)=1.05 fall=1 from=806.800n
alterparam mode=2
alterparam sr=0.5m
reset
tran 0.1n 3042.000n
meas tran lb0 find v(inp) when v(drv)=1.05 rise=1 from=30.200n
meas tran db0 find v(inp) when v(drv)=1.05 fall=1 from=405.600n
meas tran lb8 find v(inp) when v(drv)=1.05 rise=1 from=1040.800n
meas tran db8 find v(inp) when v(drv)=1.05 fall=1 from=1416.200n
meas tran lb15 find v(inp) when v(drv)=1.05 rise=1 from=2051.400n
meas tran db15 find v(inp) when v(drv)=1.05 fall=1 from=2426.800n
echo "levels (mV, from vout): turn-on level = -Vlead, turn-off level = +Vadv"
let vl0 = -(2*lb0 - tran2.la0 - 2.1)*1e3
let va0 = (2*db0 - tran2.da0 - 2.1)*1e3
let vla0 = -(tran2.la0 - 2.1)*1e3
let vlb0 = -(lb0 - 2.1)*1e3
let vaa0 = (tran2.da0 - 2.1)*1e3
let vab0 = (db0 - 2.1)*1e3
echo "code 0: Vlead $&vl0 (2 mV/ns $&vla0, 0.5 mV/ns $&vlb0)  Vadv $&va0 (2 mV/ns $&vaa0, 0.5 mV/ns $&vab0)"
let vl8 = -(2*lb8 - tran2.la8 - 2.1)*1e3
let va8 = (2*db8 - tran2.da8 - 2.1)*1e3
let vla8 = -(tran2.la8 - 2.1)*1e3
let vlb8 = -(lb8 - 2.1)*1e3
let vaa8 = (tran2.da8 - 2.1)*1e3
let vab8 = (db8 - 2.1)*1e3
echo "code 8: Vlead $&vl8 (2 mV/ns $&vla8, 0.5 mV/ns $&vlb8)  Vadv $&va8 (2 mV/ns $&vaa8, 0.5 mV/ns $&vab8)"
let vl15 = -(2*lb15 - tran2.la15 - 2.1)*1e3
let va15 = (2*db15 - tran2.da15 - 2.1)*1e3
let vla15 = -(tran2.la15 - 2.1)*1e3
let vlb15 = -(lb15 - 2.1)*1e3
let vaa15 = (tran2.da15 - 2.1)*1e3
let vab15 = (db15 - 2.1)*1e3
echo "code 15: Vlead $&vl15 (2 mV/ns $&vla15, 0.5 mV/ns $&vlb15)  Vadv $&va15 (2 mV/ns $&vaa15, 0.5 mV/ns $&vab15)"
let lsb = (va15 - va0)/15
echo "LSB (mV) $&lsb"
* ---- mode 3: 20 mV overdrive steps at code 8 ----
let x1 = vl8/1000
let x2 = va8/1000
set xs1 = $&x1
set xs2 = $&x2
alterparam mode=3
alterparam vlead=$xs1
alterparam vadv=$xs2
reset
tran 0.01n 160n
meas tran tdon when v(drv)=1.05 rise=1 from=60n to=80n
meas tran tdof when v(drv)=1.05 fall=1 from=120n to=140n
let don = (tdon-60.025n)*1e9
let dof = (tdof-120.025n)*1e9
echo "decision delay at 20 mV overdrive (ns): turn-on $&don  turn-off $&dof"
.endc
.end
