# Routed trim logic: violations, slack at the slow and fast corners, power at typical

proc env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set results_file [env_path MAPREX_RESULTS]
set work [env_path MAPREX_WORK]
set results [open $results_file w]

proc record {name value} {
    puts $::results "$name $value"
    flush $::results
}

# Design and corners
read_db [env_path MAPREX_ODB]
define_corners slow fast typical
foreach {corner libs} [list slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TYPICAL_LIB_FILES] {
    foreach lib [env_path $libs] {
        read_liberty -corner $corner $lib
    }
}

# Violations
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net: [$net getName]"
        incr unrouted
    }
}
record unrouted_nets $unrouted
record antenna_nets [check_antennas -report_file $work/antennas.rpt]

# Parasitics of the routed layout
# The kit's max-RC rules go with the slow corner and its min-RC rules with the fast one.
foreach {corner rules} [list slow RCX_MAX fast RCX_MIN typical RCX_NOM] {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [env_path $rules]
    write_spef $work/$corner.spef
}
foreach corner {slow fast typical} {
    read_spef -corner $corner $work/$corner.spef
}

# Constraints
read_sdc [env_path MAPREX_SDC]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Slack
# flow/flow.py accepts one finding here, act18 without an input delay
check_setup -verbose > $work/check_setup.rpt
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
    record setup_slack_$corner [sta::worst_slack -corner $corner -max]
    record hold_slack_$corner [sta::worst_slack -corner $corner -min]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Power at typical from the activity bench's VCD
read_vcd -scope [env_path MAPREX_VCD_SCOPE] [env_path MAPREX_VCD]
report_activity_annotation -report_unannotated > $work/activity.rpt
report_power -corner typical -digits 6
array set power_keys {-corner typical}
lassign [sta::design_power [sta::parse_scene power_keys]] internal switching leakage total
record power_w $total

record complete 1
close $results
