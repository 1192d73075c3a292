#-------------------------------------------------------------------------------
# test_startup.tcl  Start-up figures on synthetic runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

set gates [lmap k {0 1 2 3 4 5 6 7} {format "v(g%d)" $k}]
set differential {1 1 1 1 0 0 0 0}
set pi [expr {acos(-1.0)}]
set post [file join [file dirname [info script]] .. scripts startup_post.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_startup_[pid]]
file mkdir $work

#-------------------------------------------------------------------------------
# Synthetic runs
#-------------------------------------------------------------------------------

# One run at fs = 250 MHz, 1.2 V, sampled every 10 ps up to stop. rst_n rises
# at release and ready at ready (none when empty). Until 0.1 ns after ready
# (or lag after it) every gate holds its level in pattern (all high unless given), then one gate
# at a time in the order given, each for a master period. Options: inverted
# runs the phases before ready and holds the pattern after it, glitch
# {gate from to} inverts one gate, stuck holds one gate high throughout and
# dead holds one low.
proc run {release ready stop order args} {
    global gates
    set options [dict merge {inverted 0 glitch {} stuck {} dead {} pattern {1 1 1 1 1 1 1 1} lag 0.1e-9} $args]
    set pattern [dict get $options pattern]
    set vdd 1.2
    set slot 0.5e-9
    set open [expr {$ready eq {} ? 1.0 : $ready + [dict get $options lag]}]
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
            set high [expr {$running ? $g == $active : [lindex $pattern $g]}]
            if {$g eq [dict get $options stuck]} {
                set high 1
            }
            if {$g eq [dict get $options dead]} {
                set high 0
            }
            lassign [dict get $options glitch] which from to
            if {$which ne {} && $g == $which && $t > $from && $t < $to} {
                set high [expr {!$high}]
            }
            dict lappend data [lindex $gates $g] [expr {$high ? $vdd : 0.0}]
        }
    }
    return $data
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Adds the differential lines of a run: src_d carries 1.5 fs at 0.2 V peak,
# and out_d half of it times gain, shifted by 20 degrees, from 20 ns after
# release to 4 ns before ready. Before that out_d is a thru, and after it zero.
proc with_tone {data release ready gain} {
    global pi
    set omega [expr {2.0 * $pi * 375e6}]
    set shift [expr {20.0 * $pi / 180.0}]
    foreach t [dict get $data time] {
        if {$t < $release + 20e-9} {
            set level 0.1
        } elseif {$t < $ready - 4e-9} {
            set level [expr {0.1 * $gain}]
        } else {
            set level 0.0
        }
        dict lappend data src_d [expr {0.2 * cos($omega * $t)}]
        dict lappend data out_d [expr {$level * cos($omega * $t + $shift)}]
    }
    return $data
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the post script on a run written as the differential deck would, and
# returns its exit status and what it printed
proc post_run {data arguments} {
    global env gates post work
    set dir [file join $work post]
    file delete -force $dir
    file mkdir $dir
    set names [dict keys $data]
    set channel [open [file join $dir startup.dat] w]
    puts $channel [join [lmap name $names {
        expr {$name in $gates ? "v(xdut.xnotch.xcore.[string range $name 2 end-1])" : $name}
    }] " "]
    set index 0
    foreach t [dict get $data time] {
        puts $channel [join [lmap name $names {lindex [dict get $data $name] $index}] " "]
        incr index
    }
    close $channel
    write_text [file join $dir run.sp] "title\n.param fs = 250e6\n"
    write_text [file join $dir run.log] "Note: Simulation executed from .control section\n"
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_VDD) 1.2
    set status [catch {exec [info nameofexecutable] $post {*}$arguments 2> [file join $dir post.err]} output]
    list $status $output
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
# Differential bypass pattern
#-------------------------------------------------------------------------------

test diff-clean {paths 0 to 3 closed and 4 to 7 open until ready gives no error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential] \
                     250e6 1.2 $gates $differential]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {0 0}

test diff-closed-opens {a closed path that opens for 1 ns while bypassed is one error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential \
                     glitch {2 30e-9 31e-9}] 250e6 1.2 $gates $differential]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {1 0}

test diff-open-closes {an open path that closes for 1 ns while bypassed is one error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential \
                     glitch {6 30e-9 31e-9}] 250e6 1.2 $gates $differential]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {1 0}

test diff-all-closed {every gate closed is four errors against the differential pattern} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight] 250e6 1.2 $gates $differential]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {4 0}

test diff-as-single {the differential pattern is four errors against every gate closed} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential] \
                     250e6 1.2 $gates]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {4 0}

test diff-never-closes {an open path that never closes after ready is a bypass and an order error} -body {
    set figures [bench::analyse_startup [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential dead 5] \
                     250e6 1.2 $gates $differential]
    list [dict get $figures bypass_errors] [dict get $figures order_errors]
} -result {1 1}

#-------------------------------------------------------------------------------
# Loss in bypass
#-------------------------------------------------------------------------------

test bypass-window {the window runs from 20 ns after release in pairs of periods to a period before ready} -body {
    set windows {}
    foreach {release ready} {4e-9 66e-9 8e-9 66e-9 4e-9 50e-9} {
        lappend windows {*}[lmap value [bench::bypass_window 250e6 $release $ready] {
            format %.3f [expr {1e9 * $value}]
        }]
    }
    set windows
} -result {24.000 32.000 28.000 32.000 24.000 16.000}

test bypass-loss {half the thru in bypass reads 6.02 dB, the thru 0 dB} -setup {
    bench::use_macro diff
} -body {
    set losses {}
    foreach gain {0.5 1.0} {
        set data [with_tone [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential] 4.005e-9 66.005e-9 $gain]
        set figures [bench::analyse_startup $data 250e6 1.2 $gates $differential]
        set bypass [bench::bypass_loss $data 250e6 [dict get $figures release] [dict get $figures ready]]
        lappend losses [format %.2f [dict get $bypass loss]]
    }
    set losses
} -cleanup {
    bench::use_macro single
} -result {6.02 0.00}

test bypass-loss-later {a later release moves the window with it} -setup {
    bench::use_macro diff
} -body {
    set data [with_tone [run 12.005e-9 66.005e-9 90e-9 $straight pattern $differential] 12.005e-9 66.005e-9 0.5]
    set bypass [bench::bypass_loss $data 250e6 12.005e-9 66.005e-9]
    list [format %.2f [dict get $bypass loss]] [format %.3f [expr {1e9 * [dict get $bypass start]}]] \
        [format %.3f [expr {1e9 * [dict get $bypass window]}]]
} -cleanup {
    bench::use_macro single
} -result {6.02 32.005 24.000}

#-------------------------------------------------------------------------------
# Post script
#-------------------------------------------------------------------------------

test post-single {without an argument the post script prints the three single-ended figures} -body {
    lindex [post_run [run 4.005e-9 66.005e-9 90e-9 $straight] {}] 1
} -result "ready_delay_ns = 62.000\nbypass_errors = 0\norder_errors = 0"

test post-diff {the differential post script judges the pattern and prints the loss} -body {
    set data [with_tone [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential] 4.005e-9 66.005e-9 0.5]
    post_run $data diff
} -match glob -result [list 0 "ready_delay_ns = 62.000\nbypass_errors = 0\norder_errors = 0\nbypass_loss_db = 6.02?"]

test post-no-window {a differential run too short for the window prints the loss as failed} -body {
    set data [with_tone [run 4.005e-9 34.005e-9 60e-9 $straight pattern $differential] 4.005e-9 34.005e-9 0.5]
    post_run $data diff
} -result [list 0 "ready_delay_ns = 30.000\nbypass_errors = 0\norder_errors = 0\nbypass_loss_db = failed"]

test post-unknown {an unknown macro stops the post script} -body {
    lindex [post_run [run 4.005e-9 66.005e-9 90e-9 $straight] quad] 0
} -result 1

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

test no-window {a ready too early for two periods in bypass is void} -body {
    void_message {bench::bypass_window 250e6 4e-9 35.9e-9}
} -match glob -result {bench: no two periods of fs fit in bypass *}

test just-window {a ready just late enough gives one pair of periods} -body {
    format %.3f [expr {1e9 * [lindex [bench::bypass_window 250e6 4e-9 36.1e-9] 1]}]
} -result 8.000

test missing-line {a differential run without out_d fails and is not void} -setup {
    bench::use_macro diff
} -body {
    set data [with_tone [run 4.005e-9 66.005e-9 90e-9 $straight pattern $differential] 4.005e-9 66.005e-9 0.5]
    dict unset data out_d
    void_message {bench::bypass_loss $data 250e6 4.005e-9 66.005e-9}
} -cleanup {
    bench::use_macro single
} -result {not void: bench: the waveform file has no column out_d}

test garbled-pattern {a pattern of the wrong length or level fails and is not void} -body {
    set data [run 4.005e-9 66.005e-9 90e-9 $straight]
    list [void_message {bench::analyse_startup $data 250e6 1.2 $gates {1 1 1 1 0 0 0}}] \
         [void_message {bench::analyse_startup $data 250e6 1.2 $gates {1 1 1 1 0 0 0 2}}]
} -result {{not void: bench: a bypass pattern of 7 levels for 8 gates} {not void: bench: bypass level '2' is neither 0 nor 1}}

file delete -force $work
#-------------------------------------------------------------------------------
# Gates held open in bypass, released late
#-------------------------------------------------------------------------------

# The phases start 0.8 ns after ready in slot 7, so gate 6 first closes at
# 71.0 ns, more than a period after ready but within one of the held-closed
# gates opening at 67.7 ns
test late-low-gate {a held-open gate that closes in its own slot a period after the others open passes} -body {
    set data [run 4e-9 66.9e-9 90e-9 {0 1 2 3 4 5 6 7} pattern $differential lag 0.8e-9]
    dict get [bench::analyse_startup $data 250e6 1.2 $gates $differential] bypass_errors
} -result 0

test late-low-gate-missed {a held-open gate that first closes after that period is an error} -body {
    set data [run 4e-9 66.9e-9 90e-9 {0 1 2 3 4 5 6 7} pattern $differential lag 0.8e-9 \
        dead 6 glitch {6 71.9e-9 72.2e-9}]
    dict get [bench::analyse_startup $data 250e6 1.2 $gates $differential] bypass_errors
} -result 1

test late-low-gate-within {the same gate closing just inside that period passes} -body {
    set data [run 4e-9 66.9e-9 90e-9 {0 1 2 3 4 5 6 7} pattern $differential lag 0.8e-9 \
        dead 6 glitch {6 71.5e-9 71.8e-9}]
    dict get [bench::analyse_startup $data 250e6 1.2 $gates $differential] bypass_errors
} -result 0

cleanupTests
