* onlevel_dc: on-level against vcl at w = 3.3 and 5.0 V: Vsg of the switch, its current with 1.5 V across it, draw
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../analog/onlevel.spice
.param wv=3.3
vw w 0 {wv}
vvo vout 0 3.3
vcl vcl 0 0
xo w vcl vout 0 vgl onlevel
vsw w ws 0
XMP wd vgl ws ws sky130_fd_pr__pfet_g5v0d10v5 w=5000 l=0.5 nf=50 ad=1450 as=1450 pd=10029 ps=10029
vd wd 0 {wv-1.5}
.control
foreach wx 3.3 5.0
alterparam wv=$wx
reset
dc vcl 0.6 2.6 0.1
let vsg = v(w) - v(vgl)
let isw_ma = 1000*i(vsw)
let iw_ua = -1e6*(i(vw)+i(vsw))
let io_ua = -1e6*i(vvo)
print v(vcl) vsg isw_ma iw_ua io_ua
end
.endc
.end
