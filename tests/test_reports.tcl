#-------------------------------------------------------------------------------
# test_reports.tcl  Counts and figures read from logic and flow runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts reports.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    reports::read_text [file join $cases $name]
}

#-------------------------------------------------------------------------------
# Icarus runs
#-------------------------------------------------------------------------------

test bench-clean {a finished run gives its count and checks} -body {
    reports::bench_counts [case logic_tb_clean.log] failures {checks}
} -result {failures 0 checks 7378}

test bench-failed {failed checks give a positive count} -body {
    dict get [reports::bench_counts [case logic_tb_failed.log] failures {checks}] failures
} -result 3

test bench-timeout {a run that stopped on its time-out fails} -body {
    reports::bench_counts [case logic_tb_timeout.log] failures {checks}
} -returnCodes error -result {reports: the run did not reach its end}

test bench-no-checks {a run that made no check fails} -body {
    reports::bench_counts [case logic_tb_no_checks.log] failures {checks}
} -returnCodes error -result {reports: checks is zero, so nothing was checked}

test bench-garbled {a count that is not a number fails} -body {
    reports::bench_counts [case logic_tb_garbled.log] failures {checks}
} -returnCodes error -result {reports: failures is not a count: x}

test bench-missing-count {a run without the count fails} -body {
    reports::bench_counts [case logic_tb_clean.log] unknown_outputs {checks}
} -returnCodes error -result {reports: no single unknown_outputs line}

test bench-missing-file {a missing log fails} -body {
    case logic_tb_absent.log
} -returnCodes error -match glob -result {reports: *logic_tb_absent.log is missing}

#-------------------------------------------------------------------------------
# Routing
#-------------------------------------------------------------------------------

test route-last-count {the last iteration's count is taken, not the first} -body {
    reports::route_violations [case flow_route_clean.log] [case flow_drc_empty.rpt]
} -result 0

test route-dirty {violations left by the router are counted} -body {
    reports::route_violations [case flow_route_dirty.log] [case flow_drc_empty.rpt]
} -result 3

test route-report-more {report entries count where they are more than the log says} -body {
    reports::route_violations [case flow_route_clean.log] [case flow_drc_two.rpt]
} -result 2

test route-log-more {the log's count holds where it is more than the report's} -body {
    reports::route_violations [case flow_route_dirty.log] [case flow_drc_two.rpt]
} -result 3

test route-stopped {a router that stopped before a count fails} -body {
    reports::route_violations [case flow_route_stopped.log] [case flow_drc_empty.rpt]
} -returnCodes error -result {reports: no violation count in the route log}

#-------------------------------------------------------------------------------
# Timing
#-------------------------------------------------------------------------------

set names {setup_slack_ns hold_slack_ns max_slew max_capacitance max_fanout antenna_nets
           endpoints unconstrained}

test timing-figures {every figure of a timing run is read} -body {
    set found [reports::figures [case flow_timing_slow.log] timing $names]
    list [dict get $found setup_slack_ns] [dict get $found hold_slack_ns] \
         [dict get $found max_capacitance] [dict get $found endpoints]
} -result {0.8240 0.4306 1 12}

test timing-missing {a missing figure fails} -body {
    reports::figures [case flow_timing_no_hold.log] timing $names
} -returnCodes error -result {reports: no hold_slack_ns}

test timing-infinite {an unconstrained slack fails} -body {
    reports::figures [case flow_timing_inf.log] timing $names
} -returnCodes error -result {reports: setup_slack_ns is not a finite number: INF}

test timing-nan {a slack that is not a number fails} -body {
    reports::figures [case flow_timing_nan.log] timing $names
} -returnCodes error -result {reports: hold_slack_ns is not a finite number: nan}

test worst-both-orders {the worst slack is the smaller, in either order} -body {
    list [reports::worst {0.824 -0.05}] [reports::worst {-0.05 0.824}]
} -result {-0.05 -0.05}

test worst-empty {no corner gives no worst} -body {
    reports::worst {}
} -returnCodes error -result {reports: no value to take the worst of}

cleanupTests
