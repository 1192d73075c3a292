#-------------------------------------------------------------------------------
# test_model.tcl  Real-number model against the closed-form tank
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_model_[pid]]
file mkdir $work
set cases [file join [file dirname [info script]] cases]
set compiled [model::compile $work]

#-------------------------------------------------------------------------------
# Ideal network
#-------------------------------------------------------------------------------

# The tank test needs no fine steps, as the switches are ideal
set fs 250e6
set ideal [model::ideal_params $fs 7e-12]
dict set ideal steps 512

proc ideal_rejection {frequencies} {
    global compiled work ideal fs
    set tones [lmap f $frequencies {list $f 40e-9 [model::window $f $fs 10] 0.0632}]
    lmap phasor [model::run $compiled $work $ideal $tones] {model::rejection_db $phasor}
}

# Frequencies on either side of fs where the rejection falls to 3 dB, each
# bisected between fs and 100 MHz away
proc three_db_points {} {
    global fs
    set low [list [expr {$fs - 100e6}] $fs]
    set high [list [expr {$fs + 100e6}] $fs]
    for {set k 0} {$k < 7} {incr k} {
        set middle_low [expr {0.5 * ([lindex $low 0] + [lindex $low 1])}]
        set middle_high [expr {0.5 * ([lindex $high 0] + [lindex $high 1])}]
        lassign [ideal_rejection [list $middle_low $middle_high]] at_low at_high
        lset low [expr {$at_low < 3.0 ? 0 : 1}] $middle_low
        lset high [expr {$at_high < 3.0 ? 0 : 1}] $middle_high
    }
    list [expr {0.5 * ([lindex $low 0] + [lindex $low 1])}] \
         [expr {0.5 * ([lindex $high 0] + [lindex $high 1])}]
}

#-------------------------------------------------------------------------------
# Tank: 26 dB deep and 57 MHz wide, each to within a factor of 2
#-------------------------------------------------------------------------------

set depth [lindex [ideal_rejection [list $fs]] 0]
lassign [three_db_points] lower upper
set bandwidth [expr {$upper - $lower}]
puts [format "ideal model at %.0f MHz: depth %.2f dB, 3 dB points %.1f and %.1f MHz, bandwidth %.1f MHz" \
    [expr {$fs / 1e6}] $depth [expr {$lower / 1e6}] [expr {$upper / 1e6}] [expr {$bandwidth / 1e6}]]

test tank-depth {depth at fs within a factor of 2 in |S21| of 26 dB} -body {
    expr {abs($depth - 26.0) < 20.0 * log10(2.0)}
} -result 1

test tank-bandwidth {3 dB bandwidth within a factor of 2 of 57 MHz} -body {
    expr {$bandwidth > 57e6 / 2.0 && $bandwidth < 57e6 * 2.0}
} -result 1

test tank-centre {the notch is centred on fs} -body {
    expr {abs(0.5 * ($lower + $upper) - $fs) < 0.1 * $bandwidth}
} -result 1

# Half the capacitance doubles the tank's bandwidth
test tank-capacitance {half the path capacitance moves the bandwidth by more than 1.5} -body {
    set saved $ideal
    set ideal [model::ideal_params $fs 3.5e-12]
    dict set ideal steps 512
    lassign [three_db_points] narrow_low narrow_high
    set ideal $saved
    expr {($narrow_high - $narrow_low) / $bandwidth > 1.5}
} -result 1

#-------------------------------------------------------------------------------
# Windows and parasitics
#-------------------------------------------------------------------------------

# Two paths conducting together share charge, which fills the notch
test overlap {overlapping windows make the notch shallower} -body {
    set saved $ideal
    set paths [dict get $ideal paths]
    for {set k 0} {$k < 8} {incr k} {
        set path [lindex $paths $k]
        dict set path rsw 9.0
        dict set path width [expr {1.3 / (8.0 * $fs)}]
        lset paths $k $path
    }
    dict set ideal paths $paths
    set overlapped [lindex [ideal_rejection [list $fs]] 0]
    set ideal $saved
    expr {$overlapped < $depth - 3.0}
} -result 1

test parasitic {capacitance on rf_in lowers the depth} -body {
    set saved $ideal
    dict set ideal cin 2e-12
    set loaded [lindex [ideal_rejection [list $fs]] 0]
    set ideal $saved
    expr {$loaded < $depth}
} -result 1

# A sampled conductance that is the window itself gives the window's notch.
# Samples are joined by straight lines, so each rectangle is one sample
# shorter than its slot and the window is set to match.
test wave-window {a rectangular conductance wave matches its window} -body {
    set saved $ideal
    set paths [dict get $ideal paths]
    set count 512
    set slot [expr {$count / 8}]
    set sample [expr {1.0 / ($fs * $count)}]
    for {set k 0} {$k < 8} {incr k} {
        set path [lindex $paths $k]
        dict set path rsw 9.0
        dict set path start [expr {($k * $slot + 0.5) * $sample}]
        dict set path width [expr {($slot - 1) * $sample}]
        lset paths $k $path
    }
    dict set ideal paths $paths
    set window_depth [lindex [ideal_rejection [list $fs]] 0]

    # overlapping windows, which the waves must override
    for {set k 0} {$k < 8} {incr k} {
        set path [lindex $paths $k]
        dict set path width [expr {1.3 * $slot * $sample}]
        set wave {}
        for {set j 0} {$j < $count} {incr j} {
            lappend wave [expr {$j / $slot == $k && $j % $slot != 0 ? 1.0 / 9.0 : 0.0}]
        }
        dict set path wave $wave
        lset paths $k $path
    }
    dict set ideal paths $paths
    set wave_depth [lindex [ideal_rejection [list $fs]] 0]
    set ideal $saved
    expr {abs($wave_depth - $window_depth) < 0.3 && $window_depth > 20.0}
} -result 1

#-------------------------------------------------------------------------------
# Broken output and parameters
#-------------------------------------------------------------------------------

test output-missing {a missing output file fails} -body {
    model::read_phasors [file join $work none.txt] 1
} -returnCodes error -match glob -result {model: no output file*}

test output-garbled {a garbled number fails} -body {
    model::read_phasors [file join $cases model_garbled.txt] 1
} -returnCodes error -match glob -result {*no number*}

test output-short {an output that stops before its end line fails} -body {
    model::read_phasors [file join $cases model_short.txt] 1
} -returnCodes error -match glob -result {*does not end*}

test output-count {an output with too few tones fails} -body {
    set path [file join $work two.txt]
    set channel [open $path w]
    puts $channel "tone 2.5e8 1e-3 0 6.32e-2 0 3e-2 0\nend"
    close $channel
    model::read_phasors $path 2
} -returnCodes error -match glob -result {*holds 1 tones, not 2}

test params-missing-path {a parameter file without every path stops the model} -body {
    set saved $ideal
    dict set ideal paths [lrange [dict get $ideal paths] 0 6]
    catch {model::run $compiled $work $ideal [list [model::tone $fs $fs]]} message
    set ideal $saved
    set message
} -match glob -result {*7 paths, not 8}

test params-bad-file {the model stops on a parameter file it cannot read} -body {
    set path [file join $work broken_params.txt]
    set channel [open $path w]
    puts $channel "fs 250e6\nsteps 512\nfoo 1\n"
    close $channel
    exec vvp -n $compiled +params=$path +out=[file join $work broken_out.txt]
} -returnCodes error -match glob -result {*unknown setting*}

#-------------------------------------------------------------------------------
# Parameters from block runs
#-------------------------------------------------------------------------------

test conductance-table {the conductance table is interpolated and held at its ends} -body {
    set table {0.0 0.0 1.0 0.1 2.0 0.4}
    list [model::conductance $table 1.5] [model::conductance $table -0.2] [model::conductance $table 2.5]
} -result {0.25 0.0 0.4}

# Gate waveforms of eight paths, each high for width seconds from its own
# start, with 10 ps edges, sampled every 2 ps over one period and a margin
proc write_gates {path fs starts width} {
    set period [expr {1.0 / $fs}]
    set channel [open $path w]
    puts $channel "time [join [lmap k {0 1 2 3 4 5 6 7} {format v(xcore.g%d) $k}] { }]"
    for {set t -1e-9} {$t <= $period + 1e-9} {set t [expr {$t + 2e-12}]} {
        set values [list $t]
        foreach start $starts {
            set phase [expr {fmod($t - $start + 4.0 * $period, $period)}]
            set level [expr {min(1.0, $phase / 10e-12, max(0.0, ($width - $phase) / 10e-12))}]
            lappend values [expr {1.2 * max(0.0, $level)}]
        }
        puts $channel [join $values { }]
    }
    close $channel
}

proc step_core {ron} {
    set paths {}
    for {set k 0} {$k < 8} {incr k} {
        lappend paths [dict create cap 7e-12 ctop 0.15e-12 ron $ron \
            table [list 0.0 0.0 0.6 0.0 0.6001 [expr {1.0 / $ron}] 1.2 [expr {1.0 / $ron}]]]
    }
    dict create cin 0.75e-12 cout 0.5e-12 paths $paths
}

proc write_log {folder} {
    set channel [open [file join $folder run.log] w]
    puts $channel "transient done"
    close $channel
}

test phase-windows {duty and centre of each path from its gate waveform} -body {
    set folder [file join $work phase_good]
    file mkdir $folder
    write_log $folder
    set fs 250e6
    set slot [expr {0.125 / $fs}]
    set starts [lmap k {0 1 2 3 4 5 6 7} {expr {$k * $slot + 20e-12}}]
    write_gates [file join $folder gates.dat] $fs $starts [expr {$slot - 40e-12}]
    set windows [model::read_phase $folder [step_core 9.0] $fs 0.0 1.2]
    set worst 0.0
    foreach window $windows start $starts {
        lassign $window duty centre
        # conducts from the middle of one edge to the middle of the other
        set duty_error [expr {abs($duty - ($slot - 50e-12) * $fs)}]
        set centre_error [expr {abs($centre - ($start + 0.5 * ($slot - 40e-12)))}]
        set worst [expr {max($worst, $duty_error / 0.001, $centre_error / 1e-12)}]
    }
    expr {$worst < 1.0}
} -result 1

# Coarse steps of 20 ps, with the period read from 10 ps, so that path 0
# conducts across both ends of the period
test phase-ends {a window across the period ends keeps its whole duty} -body {
    set folder [file join $work phase_ends]
    file mkdir $folder
    write_log $folder
    set fs 250e6
    set channel [open [file join $folder gates.dat] w]
    puts $channel "time [join [lmap k {0 1 2 3 4 5 6 7} {format v(xcore.g%d) $k}] { }]"
    for {set step -50} {$step <= 250} {incr step} {
        set t [expr {$step * 20e-12}]
        set values [list $t]
        for {set k 0} {$k < 8} {incr k} {
            # high from 80 ps before the slot to 320 ps into it, 20 ps edges
            set phase [expr {fmod($t - $k * 500e-12 + 100e-12 + 8e-9, 4e-9)}]
            set level [expr {min(1.0, max(0.0, $phase / 20e-12), max(0.0, (440e-12 - $phase) / 20e-12))}]
            lappend values [expr {1.2 * $level}]
        }
        puts $channel [join $values { }]
    }
    close $channel
    set windows [model::read_phase $folder [step_core 9.0] $fs 10e-12 1.2]
    lmap window $windows {expr {abs([lindex $window 0] - 0.105) < 5e-4}}
} -result {1 1 1 1 1 1 1 1}

test phase-order {gates out of order void the run} -body {
    set folder [file join $work phase_swapped]
    file mkdir $folder
    write_log $folder
    set fs 250e6
    set slot [expr {0.125 / $fs}]
    set starts [lmap k {1 0 2 3 4 5 6 7} {expr {$k * $slot + 20e-12}}]
    write_gates [file join $folder gates.dat] $fs $starts [expr {$slot - 40e-12}]
    catch {model::read_phase $folder [step_core 9.0] $fs 0.0 1.2} message options
    list [bench::is_void $options] [string match {*out of order*} $message]
} -result {1 1}

test phase-missing {a missing gate waveform file fails} -body {
    set folder [file join $work phase_missing]
    file mkdir $folder
    write_log $folder
    model::read_phase $folder [step_core 9.0] 250e6 0.0 1.2
} -returnCodes error -match glob -result {*no waveform file*}

proc write_core_run {folder skip} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "title\n.param dv       = 5m"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "c_rf_in = 7.5E-13\nc_rf_out = 5.72E-11"
    for {set k 0} {$k < 8} {incr k} {
        if {$k != $skip} {
            puts $channel "c_top$k = 7.15E-12"
        }
        puts $channel "c_path$k = 7.0E-12"
    }
    close $channel
    set channel [open [file join $folder conductance.dat] w]
    puts $channel "v-sweep [join [lmap k {0 1 2 3 4 5 6 7} {format i(vt%d) $k}] { }]"
    puts $channel "0.0 [join [lrepeat 8 0.0] { }]"
    puts $channel "1.2 [join [lrepeat 8 1e-3] { }]"
    close $channel
}

test core-figures {capacitances and on resistance of the core run} -body {
    set folder [file join $work core_good]
    write_core_run $folder -1
    set core [model::read_core $folder]
    set path [lindex [dict get $core paths] 3]
    list [format %.3g [dict get $core cin]] [format %.3g [dict get $core cout]] \
        [format %.3g [dict get $path ctop]] [format %.3g [dict get $path ron]]
} -result {7.5e-13 1.2e-12 1.5e-13 10}

test core-missing {a capacitance missing from the core run fails} -body {
    set folder [file join $work core_short]
    write_core_run $folder 5
    model::read_core $folder
} -returnCodes error -match glob -result {*no capacitance c_top5}

test params-round-trip {a written parameter file reads back} -body {
    set path [file join $work round_trip.txt]
    set params [model::ideal_params 100e6 7e-12 9.0]
    dict set params cin 0.75e-12
    model::write_params $path $params [list [model::tone 100e6 100e6]]
    set back [model::read_params $path]
    list [dict get $back fs] [dict get $back cin] [dict get [lindex [dict get $back paths] 7] start]
} -result {1.000000000e+08 7.500000000e-13 8.750000000e-09}

file delete -force $work
cleanupTests
