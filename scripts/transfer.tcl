#-------------------------------------------------------------------------------
# transfer.tcl  Model transfer from 0.5 fs to 1.5 fs
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/transfer.tcl [RUN_FOLDER]
#
# Reads the parameters that the model bench left in its run folder at tt
# and writes build/plots/transfer_fs100.dat and transfer_fs250.dat.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

set points   81
set periods  4
set steps    1024
set output   [file join $root build plots]
set searched [list [file join $root build signoff dantrap.sim.model spec model tt] \
                   [file join $root build signoff dantrap spec model tt]]

#-------------------------------------------------------------------------------
# Run folder of the model bench at tt
#-------------------------------------------------------------------------------

proc newest_folder {folders} {
    set found {}
    set newest -1
    foreach folder $folders {
        set path [file join $folder model_params_fs250.txt]
        if {[file readable $path] && [file mtime $path] > $newest} {
            set found $folder
            set newest [file mtime $path]
        }
    }
    return $found
}

if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
} else {
    set folder [newest_folder $searched]
}
if {$folder eq {}} {
    puts stderr "transfer: no model bench run at tt; run 'make sim BENCH=model CORNER=tt' first"
    exit 1
}

#-------------------------------------------------------------------------------
# Sweep, one model process for each fs
#-------------------------------------------------------------------------------

if {[catch {
    file mkdir $output
    set work [file join $output transfer_runs]
    set compiled [model::compile $work]
    set pipes {}
    foreach tag {fs100 fs250} {
        set params [model::read_params [file join $folder model_params_$tag.txt]]
        dict set params steps $steps
        set fs [dict get $params fs]
        set tones {}
        for {set k 0} {$k < $points} {incr k} {
            set frequency [expr {$fs * (0.5 + double($k) / ($points - 1))}]
            lappend tones [list $frequency $model::settle [model::window $frequency $fs $periods] \
                $model::tone_peak]
        }
        set run [file join $work $tag]
        file mkdir $run
        model::write_params [file join $run model_params.txt] $params $tones
        set out [file join $run model_phasors.txt]
        file delete -force $out
        set pipe [open [list | vvp -n $compiled +params=[file join $run model_params.txt] +out=$out 2>@1] r]
        lappend pipes $tag $pipe $out [llength $tones] $fs
    }

    foreach {tag pipe out count fs} $pipes {
        set text [read $pipe]
        if {[catch {close $pipe} message]} {
            error "vvp failed for $tag: $text $message"
        }
        set path [file join $output transfer_$tag.dat]
        set channel [open $path w]
        puts $channel "# Model |S21| at fs = [format %.0f [expr {$fs / 1e6}]] MHz, parameters from $folder"
        puts $channel "# frequency_hz s21_db"
        foreach phasor [model::read_phasors $out $count] {
            puts $channel [format "%.6e %.4f" [dict get $phasor frequency] \
                [measure::db [measure::cabs [model::s21 $phasor]]]]
        }
        close $channel
        puts "transfer: wrote $path"
    }
} message]} {
    puts stderr "transfer: $message"
    exit 1
}
