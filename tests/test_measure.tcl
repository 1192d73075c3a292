#-------------------------------------------------------------------------------
# test_measure.tcl  Known-answer tests of the measurement code
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

#-------------------------------------------------------------------------------
# Helpers
#-------------------------------------------------------------------------------

# Samples of a sum of tones, each {frequency amplitude phase_degrees}
proc synth {tones start stop step} {
    global pi
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        set v 0.0
        foreach tone $tones {
            lassign $tone f a phase
            set v [expr {$v + $a * cos(2.0 * $pi * $f * $t + $phase * $pi / 180.0)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# Closed-form eight-path notch: a parallel RLC tank in series with the
# 100 ohm loop of source and load, S21 = 100 / (100 + Ztank)
proc tank_s21 {f r c f0} {
    global pi
    set inductance [expr {1.0 / (pow(2.0 * $pi * $f0, 2) * $c)}]
    set omega [expr {2.0 * $pi * $f}]
    set admittance [list [expr {1.0 / $r}] [expr {$omega * $c - 1.0 / ($omega * $inductance)}]]
    set impedance [measure::cdiv {1.0 0.0} $admittance]
    measure::cdiv {100.0 0.0} [measure::cadd {100.0 0.0} $impedance]
}

# Source and output waveforms of the notch bench for a given S21(f)
proc notch_run {fs r c f0 {source_phase 0.0} {feedthrough 0.0}} {
    set amplitude 0.0632
    set source {}
    set output {}
    foreach f [list $fs [expr {1.5 * $fs}]] phase [list $source_phase 0.0] {
        lappend source [list $f $amplitude $phase]
        set h [tank_s21 $f $r $c $f0]
        set gain [expr {0.5 * [measure::cabs $h]}]
        set angle [expr {atan2([lindex $h 1], [lindex $h 0]) * 180.0 / acos(-1.0)}]
        lappend output [list $f [expr {$amplitude * $gain}] [expr {$phase + $angle}]]
    }
    if {$feedthrough != 0.0} {
        lappend output [list $fs $feedthrough 37.0]
    }
    set window [expr {2.0 / $fs}]
    lassign [synth $source 0.0 $window 2e-12] times vsource
    lassign [synth $output 0.0 $window 2e-12] times vout
    list $times $vsource $vout $window
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#-------------------------------------------------------------------------------
# Tones
#-------------------------------------------------------------------------------

test tone-amplitude {a 100 mV tone beside a second tone reads 100 mV} -body {
    lassign [synth {{250e6 0.1 0} {375e6 0.3 0}} 0 8e-9 1e-12] times values
    set phasor [measure::tone $times $values 250e6 0 8e-9]
    near [measure::cabs $phasor] 0.1 1e-5
} -result 1

test tone-phase-sign {a tone leading by 30 degrees has a positive angle} -body {
    lassign [synth {{250e6 0.1 30}} 0 8e-9 1e-12] times values
    lassign [measure::tone $times $values 250e6 0 8e-9] re im
    list [near [expr {atan2($im, $re) * 180.0 / $pi}] 30.0 0.01] [expr {$im > 0}]
} -result {1 1}

test tone-nonuniform {unevenly spaced samples give the same phasor} -body {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 8e-9} {
        lappend times $t
        lappend values [expr {0.2 * sin(2.0 * $pi * 125e6 * $t)}]
        set t [expr {$t + (($k % 3) + 1) * 0.5e-12}]
        incr k
    }
    lappend times 8e-9
    lappend values [expr {0.2 * sin(2.0 * $pi * 125e6 * 8e-9)}]
    near [measure::cabs [measure::tone $times $values 125e6 0 8e-9]] 0.2 1e-4
} -result 1

# Steps of 7 ps from 0.3 ns put neither window edge on a sample. Cut at the
# last sample inside, a 0.3 V passband tone leaks about 0.5 mV into the
# 0.5 fs bin, where nothing stands.
test tone-window-edges {window edges between samples leak no tone into an empty bin} -body {
    lassign [synth {{375e6 0.3 20} {250e6 0.01 0}} 0.3e-9 10e-9 7e-12] times values
    set empty [measure::tone $times $values 125e6 1e-9 9e-9]
    set carrier [measure::tone $times $values 250e6 1e-9 9e-9]
    list [expr {[measure::cabs $empty] < 1e-5}] [near [measure::cabs $carrier] 0.01 2e-5]
} -result {1 1}

test mean-window-edges {the mean of a ramp over a window between samples is exact} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 7e-12}]
        lappend values [expr {$k * 7e-12 * 1e9}]
    }
    near [measure::mean $times $values 0.1e-9 0.6e-9] 0.35 1e-9
} -result 1

test tone-window-outside {a window beyond the samples fails} -body {
    lassign [synth {{250e6 0.1 0}} 0 4e-9 1e-12] times values
    measure::tone $times $values 250e6 0 8e-9
} -returnCodes error -match glob -result {*do not cover the window*}

#-------------------------------------------------------------------------------
# Two-port figures
#-------------------------------------------------------------------------------

test s21-thru {a 50 ohm thru is 0 dB and a tenth of it is 20 dB} -body {
    list [near [measure::rejection_db [measure::s21 {0.5 0} {1 0}]] 0.0 1e-9] \
         [near [measure::rejection_db [measure::s21 {0.05 0} {1 0}]] 20.0 1e-9]
} -result {1 1}

test s11-open-short-match {S11 of open, short and matched ports} -body {
    list [measure::s11 {1.0 0} {1.0 0}] [measure::s11 {0 0} {1.0 0}] [measure::s11 {0.5 0} {1.0 0}]
} -result {{1.0 0.0} {-1.0 0.0} {0.0 0.0}}

test s11-mismatch {a 100 ohm load reads -9.54 dB} -body {
    # vport = vsource * 100 / 150
    format %.2f [measure::s11_db [measure::s11 [list [expr {2.0 / 3.0}] 0] {1.0 0}]]
} -result -9.54

test db-zero {zero has no decibels} -body {
    measure::db 0.0
} -returnCodes error -match glob -result {*no decibels*}

test dbm-source {-20 dBm is 63.2 mV peak behind 50 ohm and back} -body {
    list [format %.4f [measure::peak_for_dbm -20]] [format %.3f [measure::available_dbm 0.0632456]]
} -result {0.0632 -20.000}

#-------------------------------------------------------------------------------
# Closed-form notch (1.9 kohm and 28 pF tank, 100 ohm loop)
#-------------------------------------------------------------------------------

test notch-depth {the tank at fs reads 26.0 dB and the passband a small loss} -body {
    lassign [notch_run 250e6 1900.0 28e-12 250e6] times vsource vout window
    set rejection [measure::rejection_db [measure::s21 \
        [measure::tone $times $vout 250e6 0 $window] [measure::tone $times $vsource 250e6 0 $window]]]
    set loss [measure::loss_db [measure::s21 \
        [measure::tone $times $vout 375e6 0 $window] [measure::tone $times $vsource 375e6 0 $window]]]
    set expected [expr {-20.0 * log10([measure::cabs [tank_s21 375e6 1900.0 28e-12 250e6]])}]
    list [format %.2f $rejection] [near $loss $expected 0.01]
} -result {26.02 1}

test notch-misplaced {a centre at 1.1 fs reads the shallow figure and fails trim} -body {
    lassign [notch_run 250e6 1900.0 28e-12 275e6] times vsource vout window
    set rejection [measure::rejection_db [measure::s21 \
        [measure::tone $times $vout 250e6 0 $window] [measure::tone $times $vsource 250e6 0 $window]]]
    set expected [expr {-20.0 * log10([measure::cabs [tank_s21 250e6 1900.0 28e-12 275e6]])}]
    set step [dict create code 3 rejection_fs100 30.0 rejection_fs250 $rejection \
        loss_fs100 2.0 loss_fs250 2.0 s11_fs250 -12.0]
    list [near $rejection $expected 0.01] [expr {$rejection < 18.0}] \
         [measure::pick_code [list $step] 21.0 0 3.5 -10.0]
} -result {1 1 -1}

test notch-depth-halved {a tank giving 13 dB reads 13 dB and fails trim} -body {
    set r [expr {100.0 * pow(10.0, 13.0 / 20.0) - 100.0}]
    lassign [notch_run 100e6 $r 28e-12 100e6] times vsource vout window
    set rejection [measure::rejection_db [measure::s21 \
        [measure::tone $times $vout 100e6 0 $window] [measure::tone $times $vsource 100e6 0 $window]]]
    set step [dict create code 0 rejection_fs100 $rejection rejection_fs250 26.0 \
        loss_fs100 2.0 loss_fs250 2.0 s11_fs250 -12.0]
    list [format %.2f $rejection] [measure::pick_code [list $step] 21.0 0 3.5 -10.0]
} -result {13.00 -1}

test residue-feedthrough {clock feedthrough in the fs bin cancels between 0 and 180 degrees} -body {
    set feed 0.002
    lassign [notch_run 250e6 1900.0 28e-12 250e6 0.0 $feed] times src0 out0 window
    lassign [notch_run 250e6 1900.0 28e-12 250e6 180.0 $feed] times src180 out180 window
    set vout [measure::residue [measure::tone $times $out0 250e6 0 $window] \
                               [measure::tone $times $out180 250e6 0 $window]]
    set vsrc [measure::residue [measure::tone $times $src0 250e6 0 $window] \
                               [measure::tone $times $src180 250e6 0 $window]]
    set plain [measure::rejection_db [measure::s21 \
        [measure::tone $times $out0 250e6 0 $window] [measure::tone $times $src0 250e6 0 $window]]]
    list [format %.2f [measure::rejection_db [measure::s21 $vout $vsrc]]] [expr {abs($plain - 26.02) > 1.0}]
} -result {26.02 1}

#-------------------------------------------------------------------------------
# Linearity
#-------------------------------------------------------------------------------

test iip3-cubic {y = x - a x^3 has its intercept at sqrt(4 / 3a)} -body {
    set a 2.0
    set amplitude 0.01
    set f1 375e6
    set f2 380e6
    set stop 200e-9
    lassign [synth [list [list $f1 $amplitude 0] [list $f2 $amplitude 0]] 0 $stop 20e-12] times x
    set y [lmap v $x {expr {$v - $a * $v * $v * $v}}]
    set fundamental [measure::db [measure::cabs [measure::tone $times $y $f1 0 $stop]]]
    set product [measure::db [measure::cabs [measure::tone $times $y [expr {2 * $f1 - $f2}] 0 $stop]]]
    set input [measure::db $amplitude]
    set intercept [measure::iip3_dbm $input $fundamental $product]
    near $intercept [measure::db [expr {sqrt(4.0 / (3.0 * $a))}]] 0.05
} -result 1

test iip3-no-product {a product above the fundamental fails} -body {
    measure::iip3_dbm -20 -30 -25
} -returnCodes error -match glob -result {*not below*}

#-------------------------------------------------------------------------------
# Trim pick rule
#-------------------------------------------------------------------------------

proc step {code r100 r250 {loss 2.5} {s11 -12.0}} {
    dict create code $code rejection_fs100 $r100 rejection_fs250 $r250 \
        loss_fs100 $loss loss_fs250 $loss s11_fs250 $s11
}

test pick-first {the first code over 21 dB at both fs is kept} -body {
    measure::pick_code [list [step 0 15 25] [step 1 22 20] [step 2 21.5 23] [step 3 28 29]] 21.0 0 3.5 -10.0
} -result 2

test pick-first-other-order {the rule reads both fs, whichever is lower} -body {
    measure::pick_code [list [step 0 25 15] [step 1 20 22] [step 2 23 21.5] [step 3 29 28]] 21.0 0 3.5 -10.0
} -result 2

test pick-guard {the guard widens by one code while loss and S11 hold} -body {
    list [measure::pick_code [list [step 0 15 25] [step 1 22 23] [step 2 24 25] [step 3 26 27]] 21.0 1 3.5 -10.0] \
         [measure::pick_code [list [step 0 15 25] [step 1 22 23] [step 2 24 25 3.6] [step 3 26 27]] 21.0 1 3.5 -10.0] \
         [measure::pick_code [list [step 0 15 25] [step 1 22 23] [step 2 24 25 2.5 -9.5]] 21.0 1 3.5 -10.0]
} -result {2 1 1}

test pick-none {no qualifying code gives -1} -body {
    measure::pick_code [list [step 0 15 25] [step 1 20.9 22]] 21.0 0 3.5 -10.0
} -result -1

test pick-garbled {a step without a number fails} -body {
    measure::pick_code [list [step 0 15 25] [dict create code 1 rejection_fs100 abc]] 21.0 0 3.5 -10.0
} -returnCodes error -match glob -result {*lacks a number*}

test step-holds {a wider code holds only with the target, loss and S11 all met} -body {
    list [measure::step_holds [step 3 22 23] 21.0 3.5 -10.0] \
         [measure::step_holds [step 3 22 20.5] 21.0 3.5 -10.0] \
         [measure::step_holds [step 3 22 23 3.6] 21.0 3.5 -10.0] \
         [measure::step_holds [step 3 22 23 2.5 -9.9] 21.0 3.5 -10.0]
} -result {1 0 0 0}

test guard-verdict {the guard holds at the floor, widens below it and stops at its limit} -body {
    list [measure::guard_verdict 19.0 19.0 0 3] [measure::guard_verdict 18.9 19.0 0 3] \
         [measure::guard_verdict 18.9 19.0 2 3] [measure::guard_verdict 18.9 19.0 3 3] \
         [measure::guard_verdict 25.0 19.0 3 3]
} -result {hold wider wider limit hold}

test guard-verdict-garbled {a guard figure that is no number fails} -body {
    measure::guard_verdict failed 19.0 0 3
} -returnCodes error -match glob -result {*no number*}

test worst-both-orders {the worst is found whatever the order} -body {
    list [measure::worst {18.5 17.2 19.0} min] [measure::worst {19.0 17.2 18.5} min] \
         [measure::worst {-41 -38 -45} max] [measure::worst {-45 -38 -41} max]
} -result {17.2 17.2 -38 -38}

test worst-empty {no values fail} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*no values*}

#-------------------------------------------------------------------------------
# Phase order
#-------------------------------------------------------------------------------

# Eight gates, gate k high in slot k of every period; order lists the gate
# that is high in each slot
proc gates {order {extra {}}} {
    set slot 500e-12
    set times {}
    for {set k 0} {$k <= 1600} {incr k} {
        lappend times [expr {$k * 5e-12}]
    }
    set gates {}
    for {set g 0} {$g < 8} {incr g} {
        set values {}
        foreach t $times {
            set position [expr {int(floor($t / $slot + 1e-9)) % 8}]
            set high [expr {[lindex $order $position] == $g || ($g in $extra && $position == 2)}]
            lappend values [expr {$high ? 1.2 : 0.0}]
        }
        lappend gates $values
    }
    list $times $gates
}

test phases-in-order {eight gates in order pass} -body {
    lassign [gates {0 1 2 3 4 5 6 7}] times waves
    measure::check_phases $times $waves 0.6
} -result 16

test phases-swapped {two swapped gates fail} -body {
    lassign [gates {0 1 3 2 4 5 6 7}] times waves
    measure::check_phases $times $waves 0.6
} -returnCodes error -match glob -result {*out of order*}

test phases-reversed {the reverse order fails} -body {
    lassign [gates {7 6 5 4 3 2 1 0}] times waves
    measure::check_phases $times $waves 0.6
} -returnCodes error -match glob -result {*out of order*}

test phases-three-on {a state with three gates high fails} -body {
    lassign [gates {0 1 2 3 4 5 6 7} {4 6}] times waves
    measure::check_phases $times $waves 0.6
} -returnCodes error -match glob -result {measure: *}

test phases-stopped {gates that never rise fail} -body {
    set times {0 1e-9 2e-9}
    measure::check_phases $times [lrepeat 8 {0 0 0}] 0.6
} -returnCodes error -match glob -result {*do not run*}

#-------------------------------------------------------------------------------
# Handover gaps
#-------------------------------------------------------------------------------

# Eight gates with 40 ps linear edges and one period of 4 ns. Gate k falls at
# the end of its slot and gate k+1 rises gap k later, gaps in ps.
proc gap_gates {gaps {start 1e-9} {stop 10e-9}} {
    set period 4e-9
    set slot [expr {$period / 8}]
    set edge 40e-12
    set times {}
    for {set t $start} {$t <= $stop + 1e-15} {set t [expr {$t + 2e-12}]} {
        lappend times $t
    }
    set waves {}
    for {set g 0} {$g < 8} {incr g} {
        set rise [expr {$g * $slot + 1e-12 * [lindex $gaps [expr {($g + 7) % 8}]]}]
        set fall [expr {($g + 1) * $slot}]
        set values {}
        foreach t $times {
            set v 0.0
            foreach shift {-1 0 1 2 3} {
                set u [expr {$t - $shift * $period}]
                set up [expr {min(1.0, max(0.0, ($u - $rise) / $edge + 0.5))}]
                set down [expr {min(1.0, max(0.0, ($fall - $u) / $edge + 0.5))}]
                set v [expr {max($v, 1.2 * min($up, $down))}]
            }
            lappend values $v
        }
        lappend waves $values
    }
    list $times $waves
}

proc in_ps {gaps} {
    lmap gap $gaps {format %.1f [expr {1e12 * $gap}]}
}

set known_gaps {30 -20 45 10 -35 60 5 20}

test gaps-known {eight unequal gaps read back in order, in seconds and with their signs} -body {
    lassign [gap_gates $known_gaps] times waves
    in_ps [measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9]
} -result {30.0 -20.0 45.0 10.0 -35.0 60.0 5.0 20.0}

test gaps-reversed {the same gaps in the other order read back in that order} -body {
    lassign [gap_gates [lreverse $known_gaps]] times waves
    in_ps [measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9]
} -result {20.0 5.0 60.0 -35.0 10.0 45.0 -20.0 30.0}

test gaps-period-phase {a period starting elsewhere gives the same gaps} -body {
    lassign [gap_gates $known_gaps] times waves
    in_ps [measure::handover_gaps $times $waves 0.6 5.4e-9 9.4e-9]
} -result {30.0 -20.0 45.0 10.0 -35.0 60.0 5.0 20.0}

test gap-spread-both-orders {smallest, largest and spread whatever the order} -body {
    set forward [measure::gap_spread {30e-12 -20e-12 45e-12 -35e-12 60e-12}]
    set backward [measure::gap_spread {60e-12 -35e-12 45e-12 -20e-12 30e-12}]
    lmap figures [list $forward $backward] {
        in_ps [list [dict get $figures min] [dict get $figures max] [dict get $figures spread]]
    }
} -result {{-35.0 60.0 95.0} {-35.0 60.0 95.0}}

test gap-spread-from-gates {the spread of synthetic gates is the largest minus the smallest gap} -body {
    lassign [gap_gates $known_gaps] times waves
    set figures [measure::gap_spread [measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9]]
    in_ps [list [dict get $figures min] [dict get $figures max] [dict get $figures spread]]
} -result {-35.0 60.0 95.0}

test gaps-missing-gate {seven gates fail} -body {
    lassign [gap_gates $known_gaps] times waves
    measure::handover_gaps $times [lrange $waves 0 6] 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*7 gate waveforms*}

test gaps-garbled-sample {a gate sample that is no number fails} -body {
    lassign [gap_gates $known_gaps] times waves
    lset waves 3 100 abc
    measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*gate 3 has 'abc'*}

test gaps-short-gate {a gate with fewer samples than the time axis fails} -body {
    lassign [gap_gates $known_gaps] times waves
    lset waves 5 [lrange [lindex $waves 5] 0 end-1]
    measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*gate 5 has*samples*}

test gaps-stuck-low {a gate held low has no fall and fails} -body {
    lassign [gap_gates $known_gaps] times waves
    lset waves 0 [lrepeat [llength $times] 0.0]
    measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*gate 0 falls 0 times*}

test gaps-stuck-high {a gate held high never takes over and fails} -body {
    lassign [gap_gates $known_gaps] times waves
    lset waves 2 [lrepeat [llength $times] 1.2]
    measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*gate 2 does not rise*}

test gaps-late-rise {a rise more than half a slot after the fall fails} -body {
    lassign [gap_gates {30 -20 300 10 -35 60 5 20}] times waves
    measure::handover_gaps $times $waves 0.6 4.15e-9 8.15e-9
} -returnCodes error -match glob -result {*gate 3 does not rise*}

test gaps-uncovered {a period beyond the samples fails} -body {
    lassign [gap_gates $known_gaps] times waves
    measure::handover_gaps $times $waves 0.6 8e-9 12e-9
} -returnCodes error -match glob -result {*do not cover*}

#-------------------------------------------------------------------------------
# Files and logs
#-------------------------------------------------------------------------------

test wrdata-read {a waveform file is read by column} -body {
    set data [measure::read_wrdata [file join $cases wave_good.dat]]
    list [dict keys $data] [lindex [dict get $data v(rf_out)] 2]
} -result {{time v(rf_out) v(port)} 3.000000e-03}

test wrdata-missing {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no waveform file*}

test wrdata-garbled {a line with a field missing fails} -body {
    measure::read_wrdata [file join $cases wave_short_line.dat]
} -returnCodes error -match glob -result {*has 2 fields*}

test wrdata-nan {a nan sample fails} -body {
    measure::read_wrdata [file join $cases wave_nan.dat]
} -returnCodes error -match glob -result {*nan*}

test log-clean {a clean log passes} -body {
    measure::check_log [file join $cases log_clean.log]
} -result ok

test log-transient-op {a log with a transient operating point fails} -body {
    measure::check_log [file join $cases log_transient_op.log]
} -returnCodes error -match glob -result {*fell back*}

test log-timestep {a log with a too small timestep fails} -body {
    measure::check_log [file join $cases log_timestep.log]
} -returnCodes error -match glob -result {*too small timestep*}

test log-missing {a missing log fails} -body {
    measure::check_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no simulator log*}

cleanupTests
