# Trim logic, both channels' decisions as clocks

set period 71.4  ;# 14 MHz

# Carrier decisions
# dl_b falls at 0 and dl_a half a period later (each channel's turn-off). We time each channel's turn-on as
# early as 3 ns after the other one's turn-off, because that bounds the hold of pol, which goes "late" again at
# its own turn-on. The eff bench gives 22.6 ns at tt, 3.8 V, 14 MHz, 20 mA.
set turn_on_gap 3.0
create_clock -name dl_a -period $period -waveform [list $turn_on_gap [expr {$period / 2}]] [get_ports dl_a]
create_clock -name dl_b -period $period -waveform [list [expr {$period / 2 + $turn_on_gap}] $period] [get_ports dl_b]

# The two turn-offs are not exactly half a period apart, because the trim codes and any mismatch between the
# channels move each one (35.3 to 36.5 ns apart on the same eff run).
set_clock_uncertainty -setup 5.0 -from [get_clocks dl_a] -to [get_clocks dl_b]
set_clock_uncertainty -setup 5.0 -from [get_clocks dl_b] -to [get_clocks dl_a]
set_clock_uncertainty -setup 1.0 [get_clocks {dl_a dl_b}]

# Polarity
# pol_x is settled within 10 ns of its own turn-off (the polarity window closes ~3 ns after it) and holds until
# its own next turn-on. Setup counts from the falling edge and hold from the rising one.
set_input_delay -clock dl_a -clock_fall -max 10.0 [get_ports pol_a]
set_input_delay -clock dl_a -min 0.0 -add_delay [get_ports pol_a]
set_input_delay -clock dl_b -clock_fall -max 10.0 [get_ports pol_b]
set_input_delay -clock dl_b -min 0.0 -add_delay [get_ports pol_b]

# Codes
# code_a steps on B's turn-off and must be settled at A's offset DAC 10 ns before A's own turn-off; likewise
# code_b against B.
set_output_delay -clock dl_a -clock_fall -max 10.0 [get_ports {code_a[*]}]
set_output_delay -clock dl_a -clock_fall -min 0.0 [get_ports {code_a[*]}]
set_output_delay -clock dl_b -clock_fall -max 10.0 [get_ports {code_b[*]}]
set_output_delay -clock dl_b -clock_fall -min 0.0 [get_ports {code_b[*]}]

# act18 is asynchronous. It clears the synchronisers at once, and they retime its release.
set_false_path -from [get_ports act18]

# Ports
# Inputs come from the comparators' 1.8 V inverters, outputs go to the DAC switch gates (~20 fF) and their wires.
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]
