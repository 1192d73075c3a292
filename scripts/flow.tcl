#-------------------------------------------------------------------------------
# flow.tcl  ctrl through the stock ORFS flow, and its timing
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/flow.tcl
#
# Works in SIGNOFF_DIR under signoff and in build/flow otherwise, and never
# writes into FLOW_HOME. Prints setup_slack_ns, hold_slack_ns and violations.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts reports.tcl]

interp alias {} fail {} reports::fail flow

proc env_or {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set pdk_lib   [file join $flow_home platforms ihp-sg13g2 lib]
set rcx_rules [file join $flow_home platforms ihp-sg13g2 rcx_patterns.rules]
set corners [dict create \
    slow [file join $pdk_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $pdk_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

set work [file normalize [env_or SIGNOFF_DIR [file join $root build]]]
set work [file join $work flow]

foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach path [list [file join $flow_home Makefile] $rcx_rules {*}[dict values $corners]] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

#-------------------------------------------------------------------------------
# Work folder and environment
#-------------------------------------------------------------------------------

file delete -force $work
file mkdir $work

# A HOME that is unset or read-only is replaced by a folder of the run, so
# that no tool of the flow fails on it
set home [env_or HOME ""]
if {$home eq "" || ![file isdirectory $home] || ![file writable $home]} {
    set ::env(HOME) [file join $work home]
    file mkdir $::env(HOME)
}

set ::env(FLOW_HOME) $flow_home
set ::env(OMP_NUM_THREADS) 1

#-------------------------------------------------------------------------------
# Place and route
#-------------------------------------------------------------------------------

set make_log [file join $work make.log]
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    FLOW_HOME=$flow_home \
    NUM_CORES=1 \
    OPENROAD_EXE=[auto_execok openroad] \
    YOSYS_EXE=[auto_execok yosys] \
    route]

# Tools drop stray files in their working folder
cd $work
set start [clock milliseconds]
if {[catch {exec -ignorestderr {*}$command >& $make_log} message]} {
    fail "the ORFS run failed, see $make_log: [lindex [split $message \n] end]"
}
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
puts stderr [format "flow: place and route took %.1f min" $minutes]

set result_dir [file join $work results ihp-sg13g2 ctrl base]
set report_dir [file join $work reports ihp-sg13g2 ctrl base]
set routed [file join $result_dir 5_route.odb]
if {![file exists $routed]} {
    fail "the run wrote no $routed"
}

#-------------------------------------------------------------------------------
# Routing violations
#-------------------------------------------------------------------------------

set route_log  [file join $work logs ihp-sg13g2 ctrl base 5_2_route.log]
set drc_report [file join $report_dir 5_route_drc.rpt]
if {[catch {reports::route_violations [reports::read_text $route_log] \
                [reports::read_text $drc_report]} drc_violations]} {
    fail $drc_violations
}

#-------------------------------------------------------------------------------
# Timing at each corner
#-------------------------------------------------------------------------------

# One corner a session, so that no latency mixes the two
set setup_slack {}
set hold_slack {}
set timing_violations 0
set antenna_violations 0
set figures {setup_slack_ns hold_slack_ns max_slew max_capacitance max_fanout antenna_nets
             endpoints unconstrained}

dict for {corner liberty} $corners {
    set ::env(FLOW_ROUTED)  $routed
    set ::env(FLOW_LIBERTY) $liberty
    set ::env(FLOW_SDC)     [file join $root flow constraint.sdc]
    set ::env(FLOW_RCX)     $rcx_rules
    set ::env(FLOW_SPEF)    [file join $work ctrl_$corner.spef]
    set log [file join $work timing_$corner.log]
    set command [list [auto_execok openroad] -no_init -no_splash -exit -threads 1 \
        [file join $root flow timing.tcl]]
    if {[catch {exec -ignorestderr {*}$command >& $log} message]} {
        fail "timing at the $corner corner failed, see $log"
    }

    if {[catch {reports::figures [reports::read_text $log] timing $figures} found]} {
        fail "$corner corner: $found, see $log"
    }
    puts stderr "flow: $corner: $found"

    lappend setup_slack [dict get $found setup_slack_ns]
    lappend hold_slack [dict get $found hold_slack_ns]
    if {[dict get $found endpoints] == 0} {
        fail "no timing endpoint at the $corner corner, see $log"
    }
    foreach name {max_slew max_capacitance max_fanout unconstrained} {
        incr timing_violations [dict get $found $name]
    }
    if {[dict get $found antenna_nets] > $antenna_violations} {
        set antenna_violations [dict get $found antenna_nets]
    }
}

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

puts stderr "flow: routing $drc_violations, antenna $antenna_violations, slew, capacitance, fanout and unconstrained $timing_violations"
puts [format "setup_slack_ns = %.4f" [reports::worst $setup_slack]]
puts [format "hold_slack_ns = %.4f" [reports::worst $hold_slack]]
puts "violations = [expr {$drc_violations + $antenna_violations + $timing_violations}]"
