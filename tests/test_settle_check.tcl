#-------------------------------------------------------------------------------
# test_settle_check.tcl  Comparison and record of the settle check
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts settle_check.tcl]

set cases [file join [file dirname [info script]] cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_settle_[pid]]
file mkdir $work

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# Corner files under a signoff run folder, one case file for each corner
proc corner_tree {name files} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    foreach {corner source} $files {
        set target [file join $folder spec settle_check $corner]
        file mkdir $target
        set text [bench::read_file $source]
        regsub -line {^corner \S+$} $text "corner $corner" text
        set channel [open [file join $target settle_check.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

#-------------------------------------------------------------------------------
# Differences
#-------------------------------------------------------------------------------

test difference-1 {short minus reference, with its sign} -body {
    list [near [settle::difference 27.0 27.3 0] 0.3] [near [settle::difference 27.3 27.0 0] -0.3]
} -result {1 1}

test difference-2 {a start near the period end is taken the short way round} -body {
    list [near [settle::difference 3990.0 10.0 4000] 20.0] [near [settle::difference 10.0 3990.0 4000] -20.0]
} -result {1 1}

test difference-3 {no number fails} -body {
    settle::difference 27.0 nan 0
} -returnCodes error -match glob -result {*no number}

#-------------------------------------------------------------------------------
# Tolerances
#-------------------------------------------------------------------------------

# 0.08 and 0.15 dB bracket 0.1 dB closer than a factor of 2, and so do 0.4
# and 0.6 ps around 0.5 ps
test tolerance-1 {0.1 dB and 0.5 ps, met inside and missed outside} -body {
    set pairs [list [lrange [settle::figure a dB 0] 0 3] [lrange [settle::figure b dB 0] 0 3] \
        [lrange [settle::figure c ps 0] 0 3] [lrange [settle::figure d ps 0] 0 3]]
    set pairs [lmap pair $pairs value {{20.0 20.08} {20.0 19.85} {100.0 100.4} {100.0 99.4}} {concat $pair $value}]
    lmap verdict [settle::compare $pairs] {lindex $verdict 7}
} -result {met missed met missed}

test tolerance-2 {N·D holds 0.5 ps on each of eight windows} -body {
    list [near [lindex [settle::duty_figure x 0.9 250e6] 2] 1e-3] \
         [near [lindex [settle::duty_figure x 0.9 100e6] 2] 4e-4]
} -result {1 1}

test tolerance-3 {a kept code must be the same} -body {
    lmap verdict [settle::compare {{kept_code code 0 0 0 0} {kept_code code 0 0 0 1}}] {lindex $verdict 7}
} -result {met missed}

test tolerance-4 {a figure that one settle lacks is missed} -body {
    set pairs [settle::pair [list [settle::figure a dB 20.0] [settle::figure b dB 21.0]] \
        [list [settle::figure a dB 20.0] [settle::figure c dB 22.0]]]
    lmap verdict [settle::compare $pairs] {list [lindex $verdict 0] [lindex $verdict 7]}
} -result {{a met} {b missed} {c missed}}

test tolerance-6 {an estimate that fails at both settles is met, at one only missed} -body {
    lmap verdict [settle::compare {{nf dB 0.1 0 failed failed} {nf dB 0.1 0 failed 0.9} {nf dB 0.1 0 0.9 failed}}] {
        lindex $verdict 7
    }
} -result {met missed missed}

test tolerance-5 {a figure given twice fails} -body {
    settle::pair [list [settle::figure a dB 20.0] [settle::figure a dB 20.0]] {}
} -returnCodes error -match glob -result {*twice}

test settles-1 {one settle for each fs, in any order} -body {
    settle::settles {250e6 16n 100e6 30n}
} -result {100e6 30n 250e6 16n}

test settles-2 {a settle missing for one fs fails} -body {
    settle::settles {100e6 30n}
} -returnCodes error -match glob -result {*not one settle for each*}

test settles-3 {a settle longer than the reference fails} -body {
    settle::settles {100e6 30n 250e6 60n}
} -returnCodes error -match glob -result {*longer than the reference*}

test settles-4 {a settle that is no SPICE number fails} -body {
    settle::settles {100e6 30n 250e6 soon}
} -returnCodes error -match glob -result {*no SPICE number*}

#-------------------------------------------------------------------------------
# Largest difference
#-------------------------------------------------------------------------------

test largest-1 {the largest share of the tolerance, in both orders} -body {
    set small {a dB 0.1 0 20.0 20.03 0.03 met}
    set large {b dB 0.1 0 20.0 19.93 -0.07 met}
    list [lindex [settle::largest [list $small $large] dB] 0] [lindex [settle::largest [list $large $small] dB] 0]
} -result {b b}

test largest-2 {only the asked unit counts} -body {
    set decibels {a dB 0.1 0 20.0 20.03 0.03 met}
    set time {b ps 0.5 0 100.0 100.4 0.4 met}
    list [lindex [settle::largest [list $decibels $time] ps] 0] [settle::largest [list $decibels] ps]
} -result {b {}}

#-------------------------------------------------------------------------------
# Corner files and the record
#-------------------------------------------------------------------------------

test read-1 {a corner file gives its settles, CPU and figures} -body {
    set record [settle::read_corner [file join $cases settle_corner_good.txt]]
    list [dict get $record origin] [dict get $record settles] [dict get $record cpu] [llength [dict get $record pairs]]
} -result {signed-off {fs100 {40n 30n} fs250 {40n 16n}} {4.0 380.5 212.25} 6}

test read-2 {the good case meets every tolerance, the start across the period end too} -body {
    set record [settle::read_corner [file join $cases settle_corner_good.txt]]
    lsort -unique [lmap verdict [settle::compare [dict get $record pairs]] {lindex $verdict 7}]
} -result met

test read-3 {a value that is no number fails} -body {
    settle::read_corner [file join $cases settle_corner_garbled.txt]
} -returnCodes error -match glob -result {*no number}

test read-4 {a file with no end fails} -body {
    settle::read_corner [file join $cases settle_corner_short.txt]
} -returnCodes error -match glob -result {*does not end*}

test read-5 {a missing file fails} -body {
    settle::read_corner [file join $cases no_such_corner.txt]
} -returnCodes error -match glob -result {*no corner file*}

test record-1 {three good corners give no problem and a passing record} -body {
    set good [file join $cases settle_corner_good.txt]
    set folder [corner_tree good [list tt $good ss_cold $good ff_hot $good]]
    set path [file join $work good.rst]
    set problems [settle::record $folder $path 0]
    set text [bench::read_file $path]
    list $problems [string match ".. Generated by scripts/settle_check.tcl*" $text] \
        [string match "*1141.5 CPU seconds at the reference settle and 636.8*" [regsub -all {\s+} $text " "]] \
        [string match "*Every figure lies within its tolerance*" $text]
} -result {0 1 1 1}

test record-2 {a corner that is missing or garbled is a problem and is written down} -body {
    set good [file join $cases settle_corner_good.txt]
    set folder [corner_tree bad [list tt $good ss_cold [file join $cases settle_corner_garbled.txt]]]
    set path [file join $work bad.rst]
    set problems [settle::record $folder $path 0]
    set text [regsub -all {\s+} [bench::read_file $path] " "]
    list $problems [string match "*ss_cold: settle:*no number*" $text] [string match "*ff_hot: settle: no corner file*" $text]
} -result {2 1 1}

test record-3 {a failed signoff run is a problem even with good files} -body {
    set good [file join $cases settle_corner_good.txt]
    set folder [corner_tree status [list tt $good ss_cold $good ff_hot $good]]
    settle::record $folder [file join $work status.rst] 1
} -result 1

test record-5 {corners run at other settles are a problem} -body {
    set good [file join $cases settle_corner_good.txt]
    set folder [corner_tree settles [list tt $good ss_cold $good ff_hot $good]]
    set path [file join $folder spec settle_check ff_hot settle_check.txt]
    set text [bench::read_file $path]
    regsub {fs250 40n 16n} $text {fs250 40n 20n} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    settle::record $folder [file join $work settles.rst] 0
} -result 1

test record-4 {a missed figure is a problem} -body {
    set folder [corner_tree missed [list tt [file join $cases settle_corner_good.txt]]]
    set path [file join $folder spec settle_check tt settle_check.txt]
    set text [bench::read_file $path]
    regsub {27.051} $text {27.223} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    foreach corner {ss_cold ff_hot} {
        file copy [file join $folder spec settle_check tt] [file join $folder spec settle_check $corner]
        set file [file join $folder spec settle_check $corner settle_check.txt]
        set text [bench::read_file $file]
        regsub -line {^corner tt$} $text "corner $corner" text
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }
    settle::record $folder [file join $work missed.rst] 0
} -result 3

#-------------------------------------------------------------------------------
# CPU account
#-------------------------------------------------------------------------------

test cpu-1 {the CPU of a child that has ended is counted} -body {
    set before [bench::children_cpu settle]
    exec [info nameofexecutable] << {set x 0; for {set k 0} {$k < 3000000} {incr k} {incr x}}
    set after [bench::children_cpu settle]
    expr {$after - $before > 0.05}
} -result 1

file delete -force $work
cleanupTests
