* comparator -- turn-off tracking bench (tt, 27 C, vout = inn = 3.3 V, vddl = 1.8 V)
* inp: armed at inn-0.5 V, step to inn+0.3 V (turn-on), then falls linearly through the turn-off level at
* 1, 10 and 50 mV/ns. Per code: Vadv = inp at drv falling on the 1 mV/ns ramp (mV above inn), and the turn-off
* delay at 10 and 50 mV/ns relative to that level (ns). Codes 0, 4, 8, 12, 15.
* Run: ngspice -b benches/blocks/comparator_toff.sp  (.spiceinit with num_threads=1)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/comparator.spice
.param vo=3.3 vdl=1.8 code=8 sr=0.001
.option method=gear
Vvo vout 0 {vo}
Vinn inn 0 {vo}
Vdl vddl 0 {vdl}
Ven en 0 {vo}
Ib ibias 0 5u
Vpin inp 0 PWL(0 {vo-0.5} 20n {vo-0.5} 20.2n {vo+0.3} 40n {vo+0.3} {40n+0.6n/sr} {vo-0.3})
Vc0 c0 0 {vdl*(code-2*floor(code/2))}
Vc1 c1 0 {vdl*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdl*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdl*floor(code/8)}
X1 inp inn vout 0 ibias en c0 c1 c2 c3 vddl drv pol dl comparator
Cdrv drv 0 50f
Cpol pol 0 10f
Cdl dl 0 10f
.save v(inp) v(drv)
.control
foreach cd 0 4 8 12 15
alterparam code=$cd
alterparam sr=0.001
reset
tran 0.05n 645n
meas tran v1 find v(inp) when v(drv)=1.65 fall=1 from=41n
let th = (v1 - 3.3)*1000
set ths = "$&th"
alterparam sr=0.01
reset
tran 0.02n 102n
meas tran v10 find v(inp) when v(drv)=1.65 fall=1 from=41n
let d10 = ($ths/1000 + 3.3 - v10)/0.01
set d10s = "$&d10"
alterparam sr=0.05
reset
tran 0.01n 54n
meas tran v50 find v(inp) when v(drv)=1.65 fall=1 from=41n
let d50 = ($ths/1000 + 3.3 - v50)/0.05
echo "RES code $cd: Vadv(1 mV/ns) $ths mV, delay at 10 mV/ns $d10s ns, at 50 mV/ns $&d50 ns"
end
.endc
.end
