#-------------------------------------------------------------------------------
# trim_codes.tcl  Rejection and loss against trim code, as a chart
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/trim_codes.tcl SWEEP_FOLDER DATA PNG
#
# SWEEP_FOLDER is what `signoff sim ... notch --at code=...,fs=...` left, one
# folder for each code and fs under spec/notch.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plot.tcl]
source [file join $root scripts bench.tcl]

proc main {folder data png} {
    set points [dict create]
    set runs [glob -nocomplain -directory [file join $folder spec notch] -type d *_code_*_fs_*]
    if {[llength $runs] == 0} {
        error "trim_codes: no sweep runs in $folder"
    }
    foreach run $runs {
        if {![regexp {_code_([0-9.]+)_fs_([0-9.e+]+)$} [file tail $run] -> code fs]} {
            error "trim_codes: unparsed run folder [file tail $run]"
        }
        set code [expr {int(round($code))}]
        set tag fs[expr {int(round($fs / 1e6))}]
        set post [file join $run post.log]
        dict set points $tag $code [list [bench::log_figure $post rejection_db trim_codes] \
            [bench::log_figure $post loss_db trim_codes]]
    }
    if {[lsort [dict keys $points]] ne {fs100 fs250}} {
        error "trim_codes: the sweep holds [dict keys $points], not fs100 and fs250"
    }

    # Data, one line a code
    set stream [open $data w]
    puts $stream "# code  rejection_fs100_db  loss_fs100_db  rejection_fs250_db  loss_fs250_db"
    set codes [lsort -integer [dict keys [dict get $points fs100]]]
    if {$codes ne [lsort -integer [dict keys [dict get $points fs250]]]} {
        error "trim_codes: the two fs were not run at the same codes"
    }
    foreach code $codes {
        lassign [dict get $points fs100 $code] rejection100 loss100
        lassign [dict get $points fs250 $code] rejection250 loss250
        puts $stream [format "%4d  %8.3f  %8.3f  %8.3f  %8.3f" $code $rejection100 $loss100 $rejection250 $loss250]
    }
    close $stream

    set series {}
    foreach {tag label} {fs100 {100 MHz} fs250 {250 MHz}} {
        set rejection {}
        set loss {}
        foreach code $codes {
            lassign [dict get $points $tag $code] value_rejection value_loss
            lappend rejection $code $value_rejection
            lappend loss $code $value_loss
        }
        lappend series [dict create label "rejection at fs, $label" points $rejection style both] \
            [dict create label "loss at 1.5 fs, $label" points $loss style both]
    }
    plot::chart $png {title {Trim code at tt, 1.2 V, 27 C (extracted core)} xlabel {Trim code}
        ylabel {dB} x {0 15 1} y {0 35 5} legend middle_right} $series
}

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/trim_codes.tcl SWEEP_FOLDER DATA PNG"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr $message
    exit 1
}
