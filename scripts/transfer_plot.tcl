#-------------------------------------------------------------------------------
# transfer_plot.tcl  Model transfer and transistor depth, as a chart
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/transfer_plot.tcl DATA_FOLDER RUN_FOLDER PNG
#
# DATA_FOLDER holds transfer_fs100.dat and transfer_fs250.dat from
# scripts/transfer.tcl, and RUN_FOLDER is the model bench's run at tt whose
# parameters they used, with the transistor depths in its command.log.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plot.tcl]
source [file join $root scripts bench.tcl]

proc read_transfer {path} {
    set lines [split [string trim [bench::read_file $path]] \n]
    set fs {}
    set points {}
    foreach line $lines {
        if {[regexp {^# Model \|S21\| at fs = (\d+) MHz} $line -> megahertz]} {
            set fs [expr {$megahertz * 1e6}]
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "transfer_plot: unparsed line in $path: $line"
        }
        lappend points [lindex $line 0] [lindex $line 1]
    }
    if {$fs eq {} || [llength $points] < 4} {
        error "transfer_plot: $path holds no transfer"
    }
    list $fs $points
}

proc main {data run png} {
    set series {}
    set marks {}
    foreach tag {fs100 fs250} label {{100 MHz} {250 MHz}} colour [lrange $plot::colours 0 1] {
        lassign [read_transfer [file join $data transfer_$tag.dat]] fs points
        set normalised {}
        foreach {frequency s21} $points {
            lappend normalised [expr {$frequency / $fs}] $s21
        }
        lappend series [dict create label "model, fs = $label" points $normalised style line colour $colour]
        set depth [bench::log_figure [file join $run command.log] transistor_depth_${tag}_db transfer_plot]
        lappend marks [dict create label "transistors, fs = $label" points [list 1.0 [expr {-$depth}]] \
            style marker colour $colour]
    }
    plot::chart $png {title {Transfer at tt, default code} xlabel {Frequency / fs} ylabel {S21 (dB)}
        x {0.5 1.5 0.1} y {-30 0 5} legend bottom_right} [concat $series $marks]
}

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/transfer_plot.tcl DATA_FOLDER RUN_FOLDER PNG"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr $message
    exit 1
}
