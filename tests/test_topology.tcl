#-------------------------------------------------------------------------------
# test_topology.tcl  Figures, header and run records of the topology check
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts topology.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_topology_[pid]]
file mkdir $work

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rounded {figures} {
    lmap key {fs pass second third image image_thru} {format %.2f [dict get $figures $key]}
}

set pair {rejection 27.0 loss 2.1 loss_second 15.4 image_low -79.5 image_high -81.0}

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

test figures-1 {rejection and losses become S21 with their sign, the image referred to a thru} -body {
    rounded [topology::figures $pair 9.2]
} -result {-27.00 -2.10 -15.40 -9.20 -79.50 -81.60}

test figures-2 {the larger image is kept in either order} -body {
    list [dict get [topology::figures [dict replace $pair image_low -7.8 image_high -20.0] 9.2] image] \
         [dict get [topology::figures [dict replace $pair image_low -20.0 image_high -7.8] 9.2] image]
} -result {-7.8 -7.8}

test figures-3 {a pair without the 2 fs reading fails} -body {
    topology::figures [dict replace $pair loss_second {}] 9.2
} -returnCodes error -match glob -result {*no number for loss_second}

test figures-4 {a missing image fails} -body {
    topology::figures [dict remove $pair image_high] 9.2
} -returnCodes error -match glob -result {*no number for image_high}

test figures-5 {a garbled or infinite 3 fs reading fails} -body {
    list [catch {topology::figures $pair nan}] [catch {topology::figures $pair Inf}] \
        [catch {topology::figures $pair 9.2dB}]
} -result {1 1 1}

#-------------------------------------------------------------------------------
# Corner header
#-------------------------------------------------------------------------------

set header_text [join {
    "* run at tt, 1.2 V, 27 C"
    ".lib /kit/cornerMOSlv.lib mos_tt"
    ".option seed=1 method=gear reltol=1e-3"
    ".temp 27"
    ".param vdd=1.2"
    ".include cells.spice"
    ".subckt divider clk"
} "\n"]

test header-1 {lines before the cells, and the supply and temperature in them} -body {
    set header [topology::header [write [file join $work good.sp] $header_text] tt]
    list [llength $header] [bench::header_value $header {^\.param\s+vdd\s*=\s*(\S+)} topology] \
        [bench::header_value $header {^\.temp\s+(\S+)} topology]
} -result {5 1.2 27.0}

test header-2 {another corner's models fail} -body {
    topology::header [write [file join $work other.sp] $header_text] ss
} -returnCodes error -match glob -result {*no .lib mos_ss line}

test header-3 {no seed fails} -body {
    topology::header [write [file join $work seedless.sp] [string map {"seed=1 " ""} $header_text]] tt
} -returnCodes error -match glob -result {*no fixed seed line}

test header-4 {no cells line fails} -body {
    topology::header [write [file join $work cut.sp] [string map {".include cells.spice" ""} $header_text]] tt
} -returnCodes error -match glob -result {*no .include cells.spice line}

#-------------------------------------------------------------------------------
# Run records
#-------------------------------------------------------------------------------

test cost-1 {CPU seconds of a finished run} -body {
    set folder [file join $work done]
    write [file join $folder cpu.txt] "212.35\n"
    topology::run_cost $folder
} -result 212.35

test cost-2 {a run that left no CPU time fails} -body {
    set folder [file join $work killed]
    file mkdir $folder
    topology::run_cost $folder
} -returnCodes error -match glob -result {*no cpu.txt}

test cost-3 {a garbled CPU time fails} -body {
    set folder [file join $work garbled]
    write [file join $folder cpu.txt] "Command terminated by signal 9\n"
    topology::run_cost $folder
} -returnCodes error -match glob -result {*no CPU seconds*}

test row-1 {a structure that could not be read shows failed} -body {
    set results [dict create one_set [topology::figures $pair 9.2]]
    list [lrange [topology::row one_set $results] 3 end] [lrange [topology::row in_out_sets $results] 3 end]
} -result {{-27.0 -2.1 -15.4 -9.2 -79.5 -81.6} {failed failed failed failed failed failed}}

file delete -force $work
cleanupTests
