#-------------------------------------------------------------------------------
# reports.tcl  Counts and figures read from logic and flow runs
#-------------------------------------------------------------------------------

package provide dantrap::reports 1.0
source [file join [file dirname [info script]] bench.tcl]

namespace eval reports {}

proc reports::read_text {path} {
    bench::read_file $path "reports: $path is missing"
}

# Lines "name = integer" of a finished Icarus run. The count must be there,
# and each of the other names must count at least one check.
proc reports::bench_counts {text count others} {
    if {![regexp -line {\$finish called} $text]} {
        error "reports: the run did not reach its end"
    }
    set found [dict create]
    foreach name [list $count {*}$others] {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $lines] != 2} {
            error "reports: no single $name line"
        }
        set value [lindex $lines 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "reports: $name is not a count: $value"
        }
        dict set found $name $value
    }
    foreach name $others {
        if {[dict get $found $name] == 0} {
            error "reports: $name is zero, so nothing was checked"
        }
    }
    return $found
}

# Routing violations: the detailed router's last count, or the entries of its
# report where those are more
proc reports::route_violations {log_text drc_text} {
    set counts [regexp -all -inline {Number of violations = (\d+)} $log_text]
    if {[llength $counts] == 0} {
        error "reports: no violation count in the route log"
    }
    set violations [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} $drc_text]
    expr {max($violations, $entries)}
}

# Figures "prefix: name = number" of one timing run, each a finite number
proc reports::figures {text prefix names} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$prefix: $name = (\\S+)\$" $text -> value]} {
            error "reports: no $name"
        }
        # NaN makes expr raise an error of its own
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < 1e20}} finite] || !$finite} {
            error "reports: $name is not a finite number: $value"
        }
        dict set found $name $value
    }
    return $found
}

proc reports::worst {values} {
    if {[llength $values] == 0} {
        error "reports: no value to take the worst of"
    }
    tcl::mathfunc::min {*}$values
}

# Ends a run script with its message
proc reports::fail {tool message} {
    puts stderr "$tool: $message"
    exit 1
}
