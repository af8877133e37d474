* tank_start: ideal-switch bridge from the whole-circuit benches' preset start (AC nodes mid-commutation)
.param amp=3.8 fc=14e6 lcoil=20e-9 qcoil=30 ron=1.5 vo=3.3
.include ../env.spice
xcar ac1 ac2 carrier
.model dsw d(is=1e-12 n=0.05 rs={ron})   $ near-ideal switch: 1.5 ohm, ~10 mV knee
d1 ac1 vout dsw
d2 ac2 vout dsw
d3 0 ac1 dsw
d4 0 ac2 dsw
vo vout 0 {vo}
cac1 ac1 0 20p   $ AC node capacitance (switch drains, wells)
cac2 ac2 0 20p
.ic v(ac1)={vo/2} v(ac2)={vo/2}
.options method=gear reltol=1e-3
.control
foreach a 3.8 5.0
foreach f 6e6 14e6
alterparam amp=$a
alterparam fc=$f
reset
let per = 1/$f
let tstop = 40*per
tran 0.1n $&tstop 0 0.5n
let k = 0
while k < 40
  let t0 = k*per
  let t1 = (k+1)*per
  meas tran io avg i(vo) from=$&t0 to=$&t1
  meas tran ipk max i(v.xcar.vic) from=$&t0 to=$&t1
  if k < 8 or k > 36
  echo "amp $a fc $f cycle $&k iout $&io ipk $&ipk"
  end
  let k = k + 1
end
end
end
.endc
.end
