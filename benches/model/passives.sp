* passives: the error amplifier's Rz and Cc and the decap on VOUT, each its netlist's own instance line
vr a 0 1
xrz a 0 0 erramp_xrz
vc b 0 dc 0 ac 1
xcc b 0 erramp_xcc
vd c 0 dc 0 ac 1
xcd c 0 maprex_xcdec

.control
op
let rz = -1/i(vr)
echo "ea_rz = $&rz"
ac lin 1 1meg 1meg
let ccv = -imag(i(vc))/(2*pi*frequency)
let cdv = -imag(i(vd))/(2*pi*frequency)
let cc = real(ccv)
let cd = real(cdv)
echo "ea_cc = $&cc"
echo "cdec = $&cd"
shell $ROOT/tools/cpu_seconds.sh
.endc
