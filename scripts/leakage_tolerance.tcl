#-------------------------------------------------------------------------------
# leakage_tolerance.tcl  Clock lines at two simulator tolerances
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/leakage_tolerance.tcl CODE
#
# A command bench under signoff. The tone-free run of each fs is made at the
# configuration's reltol and at a tenth of it, and every line must agree
# within the 1 dB that the leakage rows allow a shorter or looser run.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

namespace eval tolerance {
    variable agreement_db 1.0
}

# The deck of one fs with the header's reltol divided by ten
proc tolerance::tight {text} {
    if {![regexp {reltol=([0-9.eE+-]+)} $text -> reltol]} {
        error "tolerance: the deck sets no reltol"
    }
    set tighter [format %g [expr {$reltol / 10.0}]]

    # At a tenth of the reltol the operating point needs more iterations than
    # ngspice's default, or it falls back to a transient one
    regsub {reltol=[0-9.eE+-]+} $text "reltol=$tighter itl1=5000 itl2=5000" text
    list $text $reltol $tighter
}

proc tolerance::main {code} {
    variable agreement_db
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "tolerance: the code must be 0 to 15, not '$code'"
    }
    set trim::jobs_at_once [trim::pool_size]
    set trim::log [open [file join [trim::env SIGNOFF_DIR] tolerance.log] w]
    set conditions [trim::own_name]

    # Same decks, two tolerances
    set runs {}
    foreach run [trim::leakage_decks $conditions $code] {
        lassign $run name text
        lassign [tight $text] tight_text reltol tighter
        lappend runs $run [list ${name}_tight $tight_text]
    }
    set folders [trim::simulate $runs]
    set loose [trim::leakage_read $conditions $code $folders]
    set tight_folders [dict create]
    foreach fs $trim::fs_list {
        set name [trim::run_name $conditions leakage $fs $code]
        dict set tight_folders $name [dict get $folders ${name}_tight]
    }
    trim::say "the same lines at reltol $tighter:"
    set tight [trim::leakage_read $conditions $code $tight_folders]

    # Largest difference of any line
    set worst 0.0
    foreach fs $trim::fs_list {
        set tag fs[expr {int($fs / 1e6)}]
        set largest 0.0
        foreach a [dict get $loose $fs lines] b [dict get $tight $fs lines] {
            set difference [expr {abs([dict get $a dbm] - [dict get $b dbm])}]
            if {$difference > $largest} {
                set largest $difference
                set line [dict get $a k]
            }
        }
        trim::say [format "%s: largest difference %.3f dB at %d fs, reltol %s against %s" \
            $tag $largest $line $reltol $tighter]
        puts [format "line_difference_%s_db = %.3f" $tag $largest]
        set worst [expr {max($worst, $largest)}]
    }
    puts [format "line_difference_db = %.3f" $worst]
    puts "within_limit = [expr {$worst <= $agreement_db}]"
    close $trim::log
    set trim::log {}
}

if {[catch {tolerance::main [lindex $argv 0]} message options]} {
    bench::finish_failed tolerance $message $options \
        {line_difference_fs100_db line_difference_fs250_db line_difference_db within_limit}
}
