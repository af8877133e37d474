* logic_cosim: the trim logic (rtl/maprex_trim.sv) in d_cosim through Verilator, with VDDL-level bridges
.subckt logic_cosim vddl gnd dla dlb rst pola polb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3
aadc [polb pola dlb dla rst] [d_polb d_pola d_dlb d_dla d_rst] lc_adc
.model lc_adc adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.3n fall_delay=0.3n)
* din = {pol_b, pol_a, dl_b, dl_a, act18}; dout = {code_b, code_a}
acos [d_polb d_pola d_dlb d_dla d_rst] [q_cb3 q_cb2 q_cb1 q_cb0 q_ca3 q_ca2 q_ca1 q_ca0] lc_trim
.model lc_trim d_cosim simulation="$ROOT/build/cosim/maprex_trim.so" delay=0.2n
adac [q_ca0 q_ca1 q_ca2 q_ca3 q_cb0 q_cb1 q_cb2 q_cb3] [u_ca0 u_ca1 u_ca2 u_ca3 u_cb0 u_cb1 u_cb2 u_cb3] lc_dac
.model lc_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
* Outputs at the VDDL rail of the moment (unit levels from the bridge times v(vddl)), each through the ~500 ohm
* output resistance of a small standard cell, which also keeps the ideal source off the DAC switch gates.
bca0 o_ca0 gnd v=v(vddl,gnd)*v(u_ca0,gnd)
rca0 o_ca0 ca0 500
bca1 o_ca1 gnd v=v(vddl,gnd)*v(u_ca1,gnd)
rca1 o_ca1 ca1 500
bca2 o_ca2 gnd v=v(vddl,gnd)*v(u_ca2,gnd)
rca2 o_ca2 ca2 500
bca3 o_ca3 gnd v=v(vddl,gnd)*v(u_ca3,gnd)
rca3 o_ca3 ca3 500
bcb0 o_cb0 gnd v=v(vddl,gnd)*v(u_cb0,gnd)
rcb0 o_cb0 cb0 500
bcb1 o_cb1 gnd v=v(vddl,gnd)*v(u_cb1,gnd)
rcb1 o_cb1 cb1 500
bcb2 o_cb2 gnd v=v(vddl,gnd)*v(u_cb2,gnd)
rcb2 o_cb2 cb2 500
bcb3 o_cb3 gnd v=v(vddl,gnd)*v(u_cb3,gnd)
rcb3 o_cb3 cb3 500
.ends logic_cosim
