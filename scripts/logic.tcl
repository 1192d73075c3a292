#-------------------------------------------------------------------------------
# logic.tcl  ctrl testbench and reset test in Icarus
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/logic.tcl
#
# Works in SIGNOFF_DIR under signoff and in build/logic otherwise. Prints
# failures and unknown_outputs, and exits non-zero when a run does not finish
# or its counts cannot be read.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts reports.tcl]

interp alias {} fail {} reports::fail logic

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

set design [file join $root rtl ctrl.sv]
set models [list [file join $root benches logic clock_model.sv] [file join $root benches logic macro_model.sv]]

# Testbench, count printed, and the other lines it must print
set runs [dict create \
    logic_tb [dict create count failures        also {checks}] \
    reset_tb [dict create count unknown_outputs also {samples}]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ctrl carries no timescale of its own, so it takes the testbench's from a
# command file and the warning about that is turned off
set command_file [file join $work timescale.f]
set handle [open $command_file w]
puts $handle "+timescale+1ps/1ps"
close $handle

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

set figures {}
dict for {bench expected} $runs {
    set source [file join $root benches logic $bench.sv]
    set image  [file join $work $bench.vvp]
    set log    [file join $work $bench.log]
    file delete $image

    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -c $command_file -s $bench -o $image \
                    $design {*}$models $source 2>@1} message]} {
        fail "$bench does not compile: $message"
    }
    if {[catch {exec vvp -n $image >$log 2>@1} message]} {
        fail "$bench did not finish, see $log"
    }

    set text [reports::read_text $log]
    set name [dict get $expected count]
    if {[catch {reports::bench_counts $text $name [dict get $expected also]} found]} {
        fail "$bench: $found, see $log"
    }

    # Failed checks go to standard error and the count to standard output
    foreach line [split $text \n] {
        if {[regexp {^(logic|reset): } $line]} {
            puts stderr $line
        }
    }
    lappend figures "$name = [dict get $found $name]"
}

foreach line $figures {
    puts $line
}
