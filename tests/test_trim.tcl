#-------------------------------------------------------------------------------
# test_trim.tcl  Trim search on made-up parts
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts trim.tcl]

set env(SIGNOFF_PROCESS) tt
set trim::log {}

# A made-up part: the 8 fs line is a V with its least at code bottom, and the
# rejection, loss and S11 of each code come from the tables given
proc part {bottom {failing {}} {drifts {}}} {
    set ::part [dict create bottom $bottom failing $failing drifts $drifts lines {} steps {} drift_runs {}]
}

proc fake_line {code} {
    dict lappend ::part lines $code
    expr {-62.0 + 2.0 * abs($code - [dict get $::part bottom])}
}

proc fake_step {code} {
    dict lappend ::part steps $code
    set loss [expr {$code in [dict get $::part failing] ? 3.8 : 2.5}]
    dict create code $code rejection_fs100 24.0 rejection_fs250 23.0 \
        loss_fs100 $loss loss_fs250 $loss s11_fs250 -12.0
}

proc fake_drift {code} {
    dict lappend ::part drift_runs $code
    set drifts [dict get $::part drifts]
    expr {[dict exists $drifts $code] ? [dict get $drifts $code] : 22.0}
}

proc search {{start trim::middle_code}} {
    set result [trim::search fake_step fake_drift fake_line $start]
    list [lindex $result 0] [dict get $::part lines] [dict get $::part steps] [dict get $::part drift_runs]
}

test trim-least-line {the read walks down to the least line, and only that code runs rejection} -body {
    part 6
    search
} -result {6 {8 7 6 5} 6 6}

test trim-least-line-wide {a part whose line is least above the middle steps up} -body {
    part 11
    search
} -result {11 {8 7 9 10 11 12} 11 11}

test trim-next-line {a least-line code out of limits gives way to the next line} -body {
    part 6 {6}
    search
} -result {5 {8 7 6 5} {6 5} 5}

test trim-ends {a least line at code 0 stops the read at the end} -body {
    part -3
    search
} -result {0 {8 7 6 5 4 3 2 1 0} 0 0}

test trim-none-read {codes not read follow, nearest the least line first and the lower of two} -body {
    part 8 {7 8 9}
    search
} -result {6 {8 7 9} {8 7 9 6} 6}

test trim-guard {the guard widens while the drift is under the floor} -body {
    part 6 {} {6 18.5 7 18.9}
    search
} -result {8 {8 7 6 5} {6 7 8} {6 7 8}}

test trim-fails {no code in limits fails the part} -body {
    part 8 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    lindex [search] 0
} -result -1

test trim-start-range {a proposed code and its two neighbours are read, and no code past them} -body {
    part 4
    proc start {} {list {5 6 7} 5 7}
    search start
} -result {5 {5 6 7} 5 5}

cleanupTests
