* Maprex trim logic as a d_cosim instance: rtl/maprex_trim.sv, wrapped by rtl/maprex_trim_cosim.sv and built by
* Verilator through `ngspice vlnggen` into build/cosim/maprex_trim.so (`make cosim`).
*
* Ports: vddl gnd, the two decisions dla dlb, rst (= act18, active low: low resets both codes to 15), the two
* polarities pola polb, and the codes ca0..ca3 (channel A) and cb0..cb3 (channel B), bit 3 the MSB.
*
* The bridges sit at VDDL levels. Inputs switch at half of the corner's VDDL (vdd is the logic supply, a parameter
* of every corner); the 0.3 ns of each input bridge stands for the routed logic's input path and the flop's
* clock-to-output at 1.8 V (with the 0.2 ns output delay of d_cosim, which also keeps XSPICE from scheduling an
* output in the past), and the codes leave through 0.2 ns edges scaled to v(vddl), as a standard-cell output
* into the comparators' DAC switches would. d_cosim lists its vectors most significant bit first.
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
