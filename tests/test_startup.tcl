#-------------------------------------------------------------------------------
# test_startup.tcl  Start-up figures on synthetic runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

set gates [lmap k {0 1 2 3 4 5 6 7} {format "v(g%d)" $k}]

#-------------------------------------------------------------------------------
# Synthetic runs
#-------------------------------------------------------------------------------

# One run at fs = 250 MHz, 1.2 V, sampled every 10 ps up to stop. rst_n rises
# at release and ready at ready (none when empty). Until 0.1 ns after ready
# every gate is high, then one gate at a time in the order given, each for a
# master period. Options: inverted runs the phases before ready and holds
# every gate high after it, glitch {gate from to} pulls one gate low, and
# stuck holds one gate high throughout.
proc run {release ready stop order args} {
    global gates
    set options [dict merge {inverted 0 glitch {} stuck {}} $args]
    set vdd 1.2
    set slot 0.5e-9
    set open [expr {$ready eq {} ? 1.0 : $ready + 0.1e-9}]
    set data [dict create time {} v(rst_n) {} v(ready) {}]
    foreach gate $gates {
        dict set data $gate {}
    }
    set count [expr {int(round($stop / 10e-12))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 10e-12}]
        dict lappend data time $t
        dict lappend data v(rst_n) [expr {$t > $release ? $vdd : 0.0}]
        dict lappend data v(ready) [expr {$ready ne {} && $t > $ready ? $vdd : 0.0}]
        set running [expr {$t > $open}]
        if {[dict get $options inverted]} {
            set running [expr {!$running}]
        }
        set active [lindex $order [expr {int(floor(($t + 5e-12) / $slot)) % 8}]]
        for {set g 0} {$g < 8} {incr g} {
            set high [expr {!$running || $g == $active || $g eq [dict get $options stuck]}]
            lassign [dict get $options glitch] which from to
            if {$which ne {} && $g == $which && $t > $from && $t < $to} {
                set high 0
            }
            dict lappend data [lindex $gates $g] [expr {$high ? $vdd : 0.0}]
        }
    }
    return $data
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc void_message {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {![bench::is_void $options]} {
        return "not void: $message"
    }
    return $message
}

set straight {0 1 2 3 4 5 6 7}

#-------------------------------------------------------------------------------
# Good start-up
#-------------------------------------------------------------------------------

test delay {ready 62 ns after release reads 62 ns} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight] 250e6 1.2 $gates]
    near [dict get $figures delay] 62e-9 1e-12
} -result 1

test delay-other {ready 58 ns after release reads 58 ns, not a fixed value} -body {
    set figures [bench::analyse_startup [run 8.005e-9 66.005e-9 90e-9 $straight] 250e6 1.2 $gates]
    near [dict get $figures delay] 58e-9 1e-12
} -result 1

test clean {every gate closed until ready and one-hot after gives no error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight] 250e6 1.2 $gates]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {0 0}

#-------------------------------------------------------------------------------
# Faulty start-up
#-------------------------------------------------------------------------------

test inverted {phases before ready and every gate closed after it are errors} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight inverted 1] 250e6 1.2 $gates]
    list [expr {[dict get $figures bypass_errors] > 8}] [dict get $figures order_errors]
} -result {1 1}

test early-open {one gate that opens for 1 ns while bypassed is one error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight glitch {3 30e-9 31e-9}] 250e6 1.2 $gates]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {1 0}

test held-after {one gate held closed after ready is a bypass and an order error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight stuck 5] 250e6 1.2 $gates]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {1 1}

test swapped {two phases swapped after ready is an order error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 {0 1 3 2 4 5 6 7}] 250e6 1.2 $gates]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {0 1}

#-------------------------------------------------------------------------------
# Runs that cannot be judged
#-------------------------------------------------------------------------------

test no-ready {a run whose ready never rises is void} -body {
    void_message {bench::analyse_startup [run 4.005e-9 {} 90e-9 $straight] 250e6 1.2 $gates}
} -result {bench: ready never rises}

test short-run {a run that ends before the periods after ready is void} -body {
    void_message {bench::analyse_startup [run 4.005e-9 66.005e-9 80e-9 $straight] 250e6 1.2 $gates}
} -match glob -result {bench: the run ends before *}

test missing-column {a waveform without ready fails and is not void} -body {
    set data [run 4.005e-9 66.005e-9 90e-9 $straight]
    dict unset data v(ready)
    void_message {bench::analyse_startup $data 250e6 1.2 $gates}
} -result {not void: bench: the waveform file has no column v(ready)}

cleanupTests
