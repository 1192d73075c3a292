#-------------------------------------------------------------------------------
# flow.tcl  ctrl through the stock ORFS flow, and its timing
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/flow.tcl
#
# Works in SIGNOFF_DIR under signoff and in build/flow otherwise, and never
# writes into FLOW_HOME. Prints setup_slack_ns, hold_slack_ns and violations.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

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

set results [file join $work results ihp-sg13g2 ctrl base]
set reports [file join $work reports ihp-sg13g2 ctrl base]
set routed [file join $results 5_route.odb]
if {![file exists $routed]} {
    fail "the run wrote no $routed"
}

#-------------------------------------------------------------------------------
# Routing violations
#-------------------------------------------------------------------------------

# Last count of the detailed router, and the entries of its report
set route_log [file join $work logs ihp-sg13g2 ctrl base 5_2_route.log]
set drc_report [file join $reports 5_route_drc.rpt]
foreach path [list $route_log $drc_report] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
set handle [open $route_log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $handle]]
close $handle
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set drc_violations [lindex $counts end]

set handle [open $drc_report]
set entries [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$entries > $drc_violations} {
    set drc_violations $entries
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

    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach name $figures {
        if {![regexp -line "^timing: $name = (\\S+)\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "no $name in $log"
        }
        dict set found $name $value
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
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold_slack]]
puts "violations = [expr {$drc_violations + $antenna_violations + $timing_violations}]"
