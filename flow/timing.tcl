#-------------------------------------------------------------------------------
# timing.tcl  Routed ctrl timed at one corner with derate
#-------------------------------------------------------------------------------

foreach name {FLOW_ROUTED FLOW_LIBERTY FLOW_SDC FLOW_RCX FLOW_SPEF} {
    if {![info exists ::env($name)]} {
        puts "timing: $name is not set"
        exit 1
    }
}

#-------------------------------------------------------------------------------
# Design and parasitics
#-------------------------------------------------------------------------------

read_db      $::env(FLOW_ROUTED)
read_liberty $::env(FLOW_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The constraints carry the derate already. It is set again here so that an
# edit of them cannot drop it from the figures
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

#-------------------------------------------------------------------------------
# Slack and limits
#-------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "timing: setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing: hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "timing: max_slew = [sta::max_slew_violation_count]"
puts "timing: max_capacitance = [sta::max_capacitance_violation_count]"
puts "timing: max_fanout = [sta::max_fanout_violation_count]"
puts "timing: antenna_nets = [check_antennas]"

#-------------------------------------------------------------------------------
# Unconstrained endpoints
#-------------------------------------------------------------------------------

# An endpoint with no check, such as a reset pin under a false path, counts
# as a violation
set endpoints [dict create]
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
    dict set endpoints [get_full_name $pin] $pin
}
set unconstrained 0
dict for {name pin} $endpoints {
    foreach property {slack_max slack_min} {
        set slack [get_property $pin $property]
        if {![string is double -strict $slack] || abs($slack) >= 1e20} {
            puts "timing: no $property check at $name"
            incr unconstrained
        }
    }
}
puts "timing: endpoints = [dict size $endpoints]"
puts "timing: unconstrained = $unconstrained"
