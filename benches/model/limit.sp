* limit: current of high-side switch A against vcl, its gate on the on-level rail, vsw across it
.param wv=3.3 vsw=1.5
vw w 0 {wv}
vvo vout 0 {wv}
vac1 ac1 0 {wv}
vbo bvo 0 {wv-vsw}
vcl vcl 0 1.0
xol w vcl vout 0 vgl onlevel
xbr ac1 0 bvo 0 vgl wb w wb vout bridge

.save i(v.xbr.vsa) v(vgl)
.control
dc vcl 0.6 2.6 0.05
let isw = i(v.xbr.vsa)
meas dc isw_a find isw at=0.9
meas dc isw_b find isw at=1.1
meas dc isw_c find isw at=1.3
meas dc isw_d find isw at=1.5
meas dc isw_e find isw at=1.7
meas dc isw_f find isw at=1.9
meas dc isw_g find isw at=2.1
echo "vcl_a = 0.9"
echo "isw_a = $&isw_a"
echo "vcl_b = 1.1"
echo "isw_b = $&isw_b"
echo "vcl_c = 1.3"
echo "isw_c = $&isw_c"
echo "vcl_d = 1.5"
echo "isw_d = $&isw_d"
echo "vcl_e = 1.7"
echo "isw_e = $&isw_e"
echo "vcl_f = 1.9"
echo "isw_f = $&isw_f"
echo "vcl_g = 2.1"
echo "isw_g = $&isw_g"
shell $ROOT/tools/cpu_seconds.sh
.endc
