#-------------------------------------------------------------------------------
# test_leakage.tcl  Clock lines at the port on synthetic tone-free runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

set pi [expr {acos(-1.0)}]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_leakage_[pid]]
file mkdir $work
set cases [file join [file dirname [info script]] cases]
set start 80e-9

#-------------------------------------------------------------------------------
# Synthetic runs
#-------------------------------------------------------------------------------

# Writes one run as ngspice's wrdata would, every 2 ps from 1 ns before the
# window to its end two periods later. The port holds the lines given as
# {k peak radians}, the source holds a tone of source volts at fs, and the
# gates run one slot each in the order given. Gate wide stays high for 0.6 of
# the next slot as well.
proc write_leakage {path fs lines {order {0 1 2 3 4 5 6 7}} {source 0.0} {wide {}}} {
    global pi start
    set master [expr {1.0 / (8.0 * $fs)}]
    set period [expr {1.0 / $fs}]
    set first [expr {$start - 1e-9}]
    set count [expr {int(round((1e-9 + 2.0 * $period) / 2e-12))}]

    set intervals {}
    for {set p 0} {$p < 8} {incr p} {
        set gate [lindex $order $p]
        set fall [expr {($p + 1) * $master + 1e-12}]
        if {$gate eq $wide} {
            set fall [expr {$fall + 0.6 * $master}]
        }
        lappend intervals [list $gate [expr {$p * $master + 1e-12}] $fall]
    }

    set channel [open $path w]
    puts $channel "time v(port) v(src) [join $bench::gates { }]"
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$first + $n * 2e-12}]
        set port 0.0
        foreach line $lines {
            lassign $line k peak radians
            set port [expr {$port + $peak * cos(2.0 * $pi * $k * $fs * $t + $radians)}]
        }
        set values [list $t $port [expr {$source * cos(2.0 * $pi * $fs * $t)}]]
        set high [lrepeat 8 0]
        set u [expr {$t - $start - floor(($t - $start) / $period) * $period}]
        foreach interval $intervals {
            lassign $interval gate rise fall
            if {($u >= $rise && $u < $fall) || ($u + $period >= $rise && $u + $period < $fall)} {
                lset high $gate 1
            }
        }
        foreach on $high {
            lappend values [expr {$on ? 1.2 : 0.0}]
        }
        puts $channel [join [lmap v $values {format %.9e $v}] " "]
    }
    close $channel
}

proc write_log {path} {
    set channel [open $path w]
    puts $channel "No. of Data Rows : 4001"
    close $channel
}

proc leakage {name fs lines args} {
    global work start
    set path [file join $work $name.dat]
    write_leakage $path $fs $lines {*}$args
    write_log [file join $work $name.log]
    bench::analyse_leakage $path [list [file join $work $name.log]] $fs $start [bench::window $fs] 1.2
}

# Level, limit and margin of the lines numbered, to 0.1 dB
proc readings {figures numbers} {
    set found {}
    foreach line [dict get $figures lines] {
        if {[dict get $line k] in $numbers} {
            lappend found [lmap key {k dbm limit margin} {format %.1f [dict get $line $key]}]
        }
    }
    return $found
}

proc picked {figures band} {
    lmap key {k margin} {format %.1f [dict get $figures $band $key]}
}

# Highest level among the lines not numbered
proc floor_dbm {figures numbers} {
    set levels {}
    foreach line [dict get $figures lines] {
        if {[dict get $line k] ni $numbers} {
            lappend levels [dict get $line dbm]
        }
    }
    measure::worst $levels max
}

proc void_kind {script} {
    set code [catch {uplevel #0 $script} message options]
    list $code [expr {$code ? [bench::is_void $options] : {}}] $message
}

#-------------------------------------------------------------------------------
# Levels and limits
#-------------------------------------------------------------------------------

test delivered-dbm {1 mV peak at the port delivers -50 dBm into 50 ohm} -body {
    list [format %.2f [measure::delivered_dbm 1e-3]] [format %.2f [measure::delivered_dbm 3.16228e-4]] \
         [format %.2f [measure::delivered_dbm 3.16228e-3]] \
         [catch {measure::delivered_dbm 0.0}] [catch {measure::delivered_dbm -1e-3}] \
         [catch {measure::delivered_dbm abc}]
} -result {-50.00 -60.00 -40.00 1 1 1}

test emission-limits {lines up to k = 9 are held to -57 dBm, from k = 10 to -47 dBm} -body {
    list [lmap k {1 4 9 10 24 60} {measure::emission_limit $k}] \
         [catch {measure::emission_limit 0}] [catch {measure::emission_limit 2.5}] \
         [catch {measure::emission_limit x}]
} -result {{-57.0 -57.0 -57.0 -47.0 -47.0 -47.0} 1 1 1}

#-------------------------------------------------------------------------------
# Whole runs
#-------------------------------------------------------------------------------

test lines-250 {24 lines at 250 MHz, 2.25 GHz held to -57 dBm and 2.5 GHz to -47 dBm} -body {
    set figures [leakage first250 250e6 {{1 1e-3 0.4} {9 3.16228e-4 1.1} {10 3.16228e-3 2.0} {24 1e-4 -0.7}}]
    list [llength [dict get $figures lines]] [readings $figures {1 9 10 24}] \
         [format %.4g [dict get [lindex [dict get $figures lines] 8] frequency]] \
         [expr {[floor_dbm $figures {1 9 10 24}] < -100.0}] \
         [picked $figures low] [picked $figures high]
} -result {24 {{1.0 -50.0 -57.0 -7.0} {9.0 -60.0 -57.0 3.0} {10.0 -40.0 -47.0 -7.0} {24.0 -70.0 -47.0 23.0}} 2.25e+09 1 {1.0 -7.0} {10.0 -7.0}}

test lines-250-swapped {with the levels swapped the later line of each band is the worst} -body {
    set figures [leakage second250 250e6 {{1 3.16228e-4 0.4} {9 1e-3 1.1} {10 1e-4 2.0} {24 3.16228e-3 -0.7}}]
    list [readings $figures {1 9 10 24}] [picked $figures low] [picked $figures high]
} -result {{{1.0 -60.0 -57.0 3.0} {9.0 -50.0 -57.0 -7.0} {10.0 -70.0 -47.0 23.0} {24.0 -40.0 -47.0 -7.0}} {9.0 -7.0} {24.0 -7.0}}

test lines-100 {60 lines at 100 MHz, 900 MHz held to -57 dBm and 1 GHz to -47 dBm} -body {
    set figures [leakage first100 100e6 {{3 3.16228e-4 -1.3} {9 1e-3 0.2} {10 1e-3 2.9} {60 3.16228e-3 0.8}}]
    list [llength [dict get $figures lines]] [readings $figures {3 9 10 60}] \
         [format %.4g [dict get [lindex [dict get $figures lines] end] frequency]] \
         [expr {[floor_dbm $figures {3 9 10 60}] < -100.0}] \
         [picked $figures low] [picked $figures high]
} -result {60 {{3.0 -60.0 -57.0 3.0} {9.0 -50.0 -57.0 -7.0} {10.0 -50.0 -47.0 3.0} {60.0 -40.0 -47.0 -7.0}} 6e+09 1 {9.0 -7.0} {60.0 -7.0}}

test lines-100-swapped {with the levels swapped at 100 MHz the earlier line of each band is the worst} -body {
    set figures [leakage second100 100e6 {{3 1e-3 -1.3} {9 3.16228e-4 0.2} {10 3.16228e-3 2.9} {60 1e-3 0.8}}]
    list [picked $figures low] [picked $figures high]
} -result {{3.0 -7.0} {10.0 -7.0}}

#-------------------------------------------------------------------------------
# Void runs and bad inputs
#-------------------------------------------------------------------------------

test out-of-order {gates out of order void the run} -body {
    lrange [void_kind {leakage order 250e6 {{8 1e-3 0.0}} {0 2 1 3 4 5 6 7}}] 0 1
} -result {1 1}

test overlap {two gates high at once void the run} -body {
    set result [void_kind {leakage overlap 250e6 {{8 1e-3 0.0}} {0 1 2 3 4 5 6 7} 0.0 3}]
    list [lrange $result 0 1] [string match {*2 gates are high*} [lindex $result 2]]
} -result {{1 1} 1}

test tone-left {a tone at the source fails and does not void the run} -body {
    set result [void_kind {leakage tone 250e6 {{8 1e-3 0.0}} {0 1 2 3 4 5 6 7} 1e-3}]
    list [lrange $result 0 1] [string match {*not tone-free*} [lindex $result 2]]
} -result {{1 0} 1}

test missing-file {a missing waveform file fails and does not void the run} -body {
    write_log [file join $work none.log]
    set result [void_kind [list bench::analyse_leakage [file join $work none.dat] \
        [list [file join $work none.log]] 250e6 $start 8e-9 1.2]]
    list [lrange $result 0 1] [string match {*no waveform file*} [lindex $result 2]]
} -result {{1 0} 1}

test missing-log {a missing or failed log fails before the file is read} -body {
    write_leakage [file join $work logs.dat] 250e6 {{8 1e-3 0.0}}
    set missing [void_kind [list bench::analyse_leakage [file join $work logs.dat] \
        [list [file join $work logs.log]] 250e6 $start 8e-9 1.2]]
    set failed [void_kind [list bench::analyse_leakage [file join $work logs.dat] \
        [list [file join $cases log_timestep.log]] 250e6 $start 8e-9 1.2]]
    list [lrange $missing 0 1] [string match {*no simulator log*} [lindex $missing 2]] \
         [lrange $failed 0 1] [string match {*too small timestep*} [lindex $failed 2]]
} -result {{1 0} 1 {1 0} 1}

test garbled-file {a garbled waveform file fails and does not void the run} -body {
    write_log [file join $work garbled.log]
    set result [void_kind [list bench::analyse_leakage [file join $cases leakage_garbled.dat] \
        [list [file join $work garbled.log]] 250e6 0.0 8e-9 1.2]]
    list [lrange $result 0 1] [string match {*line 4 has '2.1e-0x'*} [lindex $result 2]]
} -result {{1 0} 1}

test port-missing {a run without the port column fails and does not void the run} -body {
    set path [file join $work noport.dat]
    write_leakage [file join $work full.dat] 250e6 {{8 1e-3 0.0}}
    set channel [open [file join $work full.dat] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lreplace [regexp -all -inline {\S+} $line] 1 1] " "]
    }
    close $channel
    write_log [file join $work noport.log]
    set result [void_kind [list bench::analyse_leakage $path [list [file join $work noport.log]] \
        250e6 $start 8e-9 1.2]]
    list [lrange $result 0 1] [string match {*no column v(port)*} [lindex $result 2]]
} -result {{1 0} 1}

test partial-window {a window of one and a half periods fails} -body {
    write_leakage [file join $work partial.dat] 250e6 {{8 1e-3 0.0}}
    write_log [file join $work partial.log]
    bench::analyse_leakage [file join $work partial.dat] [list [file join $work partial.log]] \
        250e6 $start 6e-9 1.2
} -returnCodes error -match glob -result {*no whole number of clock periods*}

test empty-band {a band with no line fails} -body {
    bench::leakage_worst [list [dict create k 10 frequency 2.5e9 dbm -60.0 limit -47.0 margin 13.0]] low
} -returnCodes error -match glob -result {*no clock line in the low*}

#-------------------------------------------------------------------------------
# Log lines
#-------------------------------------------------------------------------------

test log-line {one line prints k, MHz, dBm, limit and margin} -body {
    list [bench::leakage_heading] \
         [bench::leakage_line [dict create k 9 frequency 2.25e9 dbm -60.04 limit -57.0 margin 3.04]] \
         [catch {bench::leakage_line [dict create k 9 frequency 2.25e9 dbm -60.04]}]
} -result {{  k       MHz      dBm   limit  margin} {  9    2250.0   -60.04   -57.0    3.04} 1}

#-------------------------------------------------------------------------------
# Differential port
#-------------------------------------------------------------------------------

# A differential run from a single-ended one: the port column becomes the
# difference of the lines, and the common mode gets lines of its own
proc leakage_diff {name fs lines common} {
    global work start
    set single [file join $work $name.single.dat]
    write_leakage $single $fs $lines
    set others [file join $work $name.common.dat]
    write_leakage $others $fs $common
    set path [file join $work $name.dat]
    set in [open $single r]
    set extra [open $others r]
    set out [open $path w]
    gets $in header
    gets $extra
    puts $out [string map {v(port) port_d v(src) "port_c src_d"} $header]
    while {[gets $in line] >= 0} {
        gets $extra other
        set values [regexp -all -inline {\S+} $line]
        set values [linsert $values 2 [lindex [regexp -all -inline {\S+} $other] 1]]
        puts $out [join $values " "]
    }
    close $in
    close $extra
    close $out
    write_log [file join $work $name.log]
    bench::use_macro diff
    set result [catch {
        bench::analyse_leakage $path [list [file join $work $name.log]] $fs $start [bench::window $fs] 1.2
    } reading options]
    bench::use_macro single
    return -options $options $reading
}

# 1 mV peak across the lines delivers -53.0 dBm into 100 ohm, and 1 mV of
# common mode -47.0 dBm into the 25 ohm of both lines, held 20 dB above
test diff-lines {differential lines into 100 ohm, common mode into 25 ohm at limits 20 dB up} -body {
    set reading [leakage_diff diff 250e6 {{8 1e-3 0.0} {12 0.5e-3 0.3}} {{8 2e-3 0.0} {16 1e-3 1.0}}]
    set low [dict get $reading low]
    set high [dict get $reading high]
    set common [dict get $reading common]
    format "%d %.2f %.1f %d %.2f | %d %.2f %.1f %.2f | %d %.2f %.1f" \
        [dict get $low k] [dict get $low dbm] [dict get $low limit] \
        [dict get $high k] [dict get $high dbm] \
        [dict get $common low k] [dict get $common low dbm] [dict get $common low limit] \
        [dict get $common low margin] \
        [dict get $common high k] [dict get $common high dbm] [dict get $common high limit]
} -result {8 -53.01 -57.0 12 -59.03 | 8 -40.97 -37.0 3.97 | 16 -46.99 -27.0}

test diff-lines-swapped {a larger common mode on the other line changes which common line is worst} -body {
    set reading [leakage_diff swapped 250e6 {{8 1e-3 0.0}} {{8 1e-3 0.0} {7 4e-3 0.0}}]
    list [dict get $reading common low k] [format %.2f [dict get $reading common low dbm]]
} -result {7 -34.95}

test diff-single-unchanged {a single-ended run has no common-mode lines} -body {
    dict exists [leakage single 250e6 {{8 1e-3 0.0}}] common
} -result 0

test diff-no-common {a differential run without the common-mode column fails} -body {
    global work start
    write_leakage [file join $work nocommon.dat] 250e6 {{8 1e-3 0.0}}
    set channel [open [file join $work nocommon.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $work nocommon.dat] w]
    puts -nonewline $channel [string map {v(port) port_d v(src) src_d} $text]
    close $channel
    write_log [file join $work nocommon.log]
    bench::use_macro diff
    set code [catch {bench::analyse_leakage [file join $work nocommon.dat] \
        [list [file join $work nocommon.log]] 250e6 $start [bench::window 250e6] 1.2} message]
    bench::use_macro single
    list $code [string match "*no column port_c*" $message]
} -result {1 1}

test unknown-macro {an unknown macro name fails} -body {
    bench::use_macro nokit
} -returnCodes error -match glob -result {*no macro named 'nokit'*}

cleanupTests
file delete -force $work
