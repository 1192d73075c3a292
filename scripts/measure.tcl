#-------------------------------------------------------------------------------
# measure.tcl  Tone, S-parameter and trim measurements
#-------------------------------------------------------------------------------

package provide dantrap::measure 1.0

namespace eval measure {
    namespace export *
    variable pi [expr {acos(-1.0)}]
    variable z0 50.0
}

#-------------------------------------------------------------------------------
# Complex numbers as {re im}
#-------------------------------------------------------------------------------

proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0.0} {
        error "measure: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

proc measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

#-------------------------------------------------------------------------------
# Decibels
#-------------------------------------------------------------------------------

proc measure::db {magnitude} {
    if {![string is double -strict $magnitude] || $magnitude <= 0.0} {
        error "measure: no decibels for magnitude '$magnitude'"
    }
    expr {20.0 * log10($magnitude)}
}

# Power in dBm delivered by a source of open-circuit peak amplitude into a
# matched load, so -20 dBm is 63.2 mV peak behind 50 ohm.
proc measure::available_dbm {peak_volts} {
    variable z0
    expr {10.0 * log10($peak_volts * $peak_volts / (8.0 * $z0) / 1e-3)}
}

proc measure::peak_for_dbm {dbm} {
    variable z0
    expr {sqrt(8.0 * $z0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# Power in dBm that a line of this peak voltage at the port delivers into the
# 50 ohm source resistance, with the source itself at zero, so 1 mV peak is
# -50 dBm. Note that available_dbm gives 6 dB less for the same voltage,
# because it takes the open-circuit voltage of a source.
proc measure::delivered_dbm {peak_volts} {
    variable z0
    if {![string is double -strict $peak_volts] || $peak_volts <= 0.0} {
        error "measure: no dBm for a peak of '$peak_volts' V"
    }
    expr {10.0 * log10($peak_volts * $peak_volts / (2.0 * $z0) / 1e-3)}
}

#-------------------------------------------------------------------------------
# Waveform files
#-------------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of values, with the scale (time,
# or v-sweep for a DC sweep) first.
proc measure::read_wrdata {path {scale time}} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "measure: $path does not start with a $scale column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure: $path line $number has [llength $fields] fields, not $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "measure: $path line $number has '$value' for $name"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Rejects a run whose log shows an error or an operating point that fell back
# to a transient one, which leaves the TSPC latches in no defined state.
proc measure::check_log {path} {
    if {![file readable $path]} {
        error "measure: no simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {pattern reason} {
        {Transient op started}     "the operating point fell back to a transient one"
        {Transient op failed}      "the transient operating point failed"
        {(?i)timestep too small}   "the simulation stopped on a too small timestep"
        {(?n)^\s*Error\M}          "the simulator reported an error"
        {doAnalyses: }             "the analysis did not finish"
    } {
        if {[regexp -- $pattern $text]} {
            error "measure: $reason ($path)"
        }
    }
    return ok
}

#-------------------------------------------------------------------------------
# Tones
#-------------------------------------------------------------------------------

# Phasor {re im} of a tone, v(t) = re*cos(wt) - im*sin(wt), from samples over
# a coherent window [start, stop). The trapezoid rule is used, so the samples
# need not be uniform.
proc measure::tone {times values frequency start stop} {
    variable pi
    if {$stop <= $start} {
        error "measure: empty window"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    if {[lindex $times 0] > $start + 1e-15 || [lindex $times end] < $stop - 1e-15} {
        error "measure: the samples do not cover the window $start to $stop"
    }
    set span [expr {$stop - $start}]
    set omega [expr {2.0 * $pi * $frequency}]
    set re 0.0
    set im 0.0
    set previous {}
    foreach {t v} [window_points $times $values $start $stop] {
        set fr [expr {$v * cos($omega * $t)}]
        set fi [expr {-$v * sin($omega * $t)}]
        if {$previous ne {}} {
            lassign $previous tp rp ip
            set dt [expr {$t - $tp}]
            set re [expr {$re + 0.5 * $dt * ($fr + $rp)}]
            set im [expr {$im + 0.5 * $dt * ($fi + $ip)}]
        }
        set previous [list $t $fr $fi]
    }
    list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]
}

# Samples inside [start, stop] as a flat {t v ...} list, with both edges
# interpolated. A window that stops at the last time step inside it is short
# by up to one step, which leaks the passband tone into the image bins and
# moves S11 with the simulator's choice of steps.
proc measure::window_points {times values start stop} {
    set points {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous tp vp
            foreach edge [list $start $stop] {
                if {$tp < $edge && $t > $edge} {
                    lappend points $edge [expr {$vp + ($v - $vp) * ($edge - $tp) / ($t - $tp)}]
                }
            }
        }
        if {$t >= $start && $t <= $stop} {
            lappend points $t $v
        }
        set previous [list $t $v]
    }
    return $points
}

#-------------------------------------------------------------------------------
# Two-port figures
#-------------------------------------------------------------------------------

# S21 from the output phasor and the open-circuit source phasor. A 50 ohm thru
# gives vout = vsource / 2, which is 0 dB.
proc measure::s21 {vout vsource} {
    cscale [cdiv $vout $vsource] 2.0
}

# S11 at the port node behind the 50 ohm source resistor: incident wave
# (v + z0 i) and reflected wave (v - z0 i), with z0 i = vsource - vport.
proc measure::s11 {vport vsource} {
    cdiv [csub [cscale $vport 2.0] $vsource] $vsource
}

proc measure::rejection_db {s21} {
    expr {-[db [cabs $s21]]}
}

proc measure::loss_db {s21} {
    expr {-[db [cabs $s21]]}
}

proc measure::s11_db {s11} {
    db [cabs $s11]
}

# The response to a tone at fs, with the clock feedthrough removed: the tone
# is run at 0 and 180 degrees and half the difference is kept, because the
# feedthrough falls in the same bin and does not change sign.
proc measure::residue {at0 at180} {
    cscale [csub $at0 $at180] 0.5
}

#-------------------------------------------------------------------------------
# Linearity
#-------------------------------------------------------------------------------

# Input-referred third-order intercept from the output powers of one
# fundamental and of its third-order product, at a known input power a tone.
proc measure::iip3_dbm {input_dbm fundamental_db product_db} {
    if {$product_db >= $fundamental_db} {
        error "measure: third-order product not below the fundamental"
    }
    expr {$input_dbm + ($fundamental_db - $product_db) / 2.0}
}

#-------------------------------------------------------------------------------
# Phase order
#-------------------------------------------------------------------------------

# The eight switch gates must rise one at a time in the order 0, 1, ... 7, 0,
# and each must rise once a period. Returns the number of rising edges seen.
proc measure::check_phases {times gates threshold} {
    set edges {}
    set index 0
    foreach gate $gates {
        foreach crossing [crossings $times $gate $threshold rise] {
            lappend edges [list $crossing $index]
        }
        incr index
    }
    set count [llength $edges]
    if {$count < [llength $gates]} {
        error "measure: only $count gate edges in the window, so the switches do not run"
    }
    set order [lmap edge [lsort -real -index 0 $edges] {lindex $edge 1}]
    set paths [llength $gates]
    for {set k 1} {$k < $count} {incr k} {
        set expected [expr {([lindex $order [expr {$k - 1}]] + 1) % $paths}]
        if {[lindex $order $k] != $expected} {
            error "measure: the gates rise out of order ([join $order { }])"
        }
    }

    # One-hot between edges: at the middle of each state only one gate is high
    set rises [lsort -real [lmap edge $edges {lindex $edge 0}]]
    for {set k 1} {$k < $count} {incr k} {
        set middle [expr {0.5 * ([lindex $rises [expr {$k - 1}]] + [lindex $rises $k])}]
        set high 0
        foreach gate $gates {
            if {[sample $times $gate $middle] >= $threshold} {
                incr high
            }
        }
        if {$high != 1} {
            error "measure: $high gates are high at [format %.4g $middle] s, not one"
        }
    }
    return $count
}

# Linear interpolation of a sampled waveform
proc measure::sample {times values at} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $at} {
            if {$previous eq {}} {
                return $v
            }
            lassign $previous tp vp
            if {$t == $tp} {
                return $v
            }
            return [expr {$vp + ($v - $vp) * ($at - $tp) / ($t - $tp)}]
        }
        set previous [list $t $v]
    }
    error "measure: time $at lies beyond the samples"
}

proc measure::mean {times values start stop} {
    set sum 0.0
    set previous {}
    foreach {t v} [window_points $times $values $start $stop] {
        if {$previous ne {}} {
            lassign $previous tp vp
            set sum [expr {$sum + 0.5 * ($t - $tp) * ($v + $vp)}]
        }
        set previous [list $t $v]
    }
    expr {$sum / ($stop - $start)}
}

#-------------------------------------------------------------------------------
# Handover gaps
#-------------------------------------------------------------------------------

# Crossings of a sampled waveform through a threshold, rising or falling,
# interpolated between samples
proc measure::crossings {times values threshold sense} {
    set found {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous tp vp
            if {($sense eq "rise" && $vp < $threshold && $v >= $threshold)
                    || ($sense eq "fall" && $vp >= $threshold && $v < $threshold)} {
                lappend found [expr {$tp + ($threshold - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    return $found
}

# Gap of each handover k -> k+1 (mod 8): the rise of gate k+1 minus the fall
# of gate k, in seconds, so an overlap is negative. Each gate must fall once
# in [start, stop), one period, and the next gate must rise within half a
# slot of that fall. The samples may reach past the period on either side,
# because the rise that ends a handover can lie just outside it.
proc measure::handover_gaps {times gates threshold start stop} {
    set paths 8
    if {[llength $gates] != $paths} {
        error "measure: [llength $gates] gate waveforms, not $paths"
    }
    if {$stop <= $start} {
        error "measure: empty period"
    }
    set count [llength $times]
    foreach t $times {
        if {![string is double -strict $t]} {
            error "measure: time '$t' is no number"
        }
    }
    set index 0
    foreach gate $gates {
        if {[llength $gate] != $count} {
            error "measure: gate $index has [llength $gate] samples, not $count"
        }
        foreach v $gate {
            if {![string is double -strict $v]} {
                error "measure: gate $index has '$v', which is no number"
            }
        }
        incr index
    }
    if {$count < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "measure: the samples do not cover the period $start to $stop"
    }

    set half_slot [expr {0.5 * ($stop - $start) / $paths}]
    set gaps {}
    for {set k 0} {$k < $paths} {incr k} {
        set next [expr {($k + 1) % $paths}]
        set falls {}
        foreach t [crossings $times [lindex $gates $k] $threshold fall] {
            if {$t >= $start && $t < $stop} {
                lappend falls $t
            }
        }
        if {[llength $falls] != 1} {
            error "measure: gate $k falls [llength $falls] times in one period, not once"
        }
        set fall [lindex $falls 0]
        set rise {}
        foreach t [crossings $times [lindex $gates $next] $threshold rise] {
            if {abs($t - $fall) < $half_slot && ($rise eq {} || abs($t - $fall) < abs($rise - $fall))} {
                set rise $t
            }
        }
        if {$rise eq {}} {
            error "measure: gate $next does not rise within half a slot of the fall of gate $k"
        }
        lappend gaps [expr {$rise - $fall}]
    }
    return $gaps
}

# Smallest and largest gap and their difference
proc measure::gap_spread {gaps} {
    set low [worst $gaps min]
    set high [worst $gaps max]
    dict create min $low max $high spread [expr {$high - $low}]
}

#-------------------------------------------------------------------------------
# Trim pick rule
#-------------------------------------------------------------------------------

# Steps are dicts with code, rejection_fs100, rejection_fs250, loss_fs100,
# loss_fs250 and s11_fs250, in the order the tester stepped them (smallest gap
# first). The kept code is the first whose rejection at fs is at least the
# target at both fs, moved wider by up to guard codes while loss and S11 still
# meet their limits. Returns the kept code, or -1 when no code qualifies.
proc measure::pick_code {steps target guard loss_max s11_max} {
    set first -1
    set position 0
    foreach step $steps {
        foreach key {code rejection_fs100 rejection_fs250 loss_fs100 loss_fs250 s11_fs250} {
            if {![dict exists $step $key] || ![string is double -strict [dict get $step $key]]} {
                error "measure: trim step $position lacks a number for $key"
            }
        }
        if {$first < 0 && [dict get $step rejection_fs100] >= $target
                && [dict get $step rejection_fs250] >= $target} {
            set first $position
        }
        incr position
    }
    if {$first < 0} {
        return -1
    }

    set kept $first
    set last [expr {min($first + $guard, [llength $steps] - 1)}]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        if {![step_holds [lindex $steps $k] $target $loss_max $s11_max]} {
            break
        }
        set kept $k
    }
    dict get [lindex $steps $kept] code
}

# True when a step at the trim conditions reaches the target at both fs and
# meets the loss and S11 limits
proc measure::step_holds {step target loss_max s11_max} {
    expr {[dict get $step loss_fs100] <= $loss_max && [dict get $step loss_fs250] <= $loss_max
          && [dict get $step s11_fs250] <= $s11_max
          && [dict get $step rejection_fs100] >= $target
          && [dict get $step rejection_fs250] >= $target}
}

# Guard against drift. The code being kept has been judged at the hot and
# cold conditions, and worst is its smallest rejection at fs there. Returns
# hold when it has the floor, wider when one more code may be tried, and
# limit when extra codes past the first passing one have been used up.
proc measure::guard_verdict {worst floor extra most} {
    foreach value [list $worst $floor $extra $most] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is no number for the guard"
        }
    }
    if {$worst >= $floor} {
        return hold
    }
    if {$extra >= $most} {
        return limit
    }
    return wider
}

# Worst of a list of figures: the smallest for a floor, the largest for a ceiling
proc measure::worst {values sense} {
    if {[llength $values] == 0} {
        error "measure: no values to take the worst of"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is no number"
        }
    }
    switch -- $sense {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { error "measure: sense must be min or max, not '$sense'" }
    }
}

#-------------------------------------------------------------------------------
# Spurious emission limits
#-------------------------------------------------------------------------------

namespace eval measure {
    # Receiver limits of CEPT/ERC Recommendation 74-01, in dBm
    variable emission_limits {low -57.0 high -47.0}
    variable emission_edge   1e9
    variable lowest_fs       100e6
}

# Band of clock line k. The notch tunes down to the lowest fs, so line k falls
# below the band edge somewhere in the range whenever k times that fs does,
# and is held to the low band at every fs.
proc measure::emission_band {k} {
    variable emission_edge
    variable lowest_fs
    if {![string is entier -strict $k] || $k < 1} {
        error "measure: '$k' is no clock line number"
    }
    expr {$k * $lowest_fs < $emission_edge ? "low" : "high"}
}

proc measure::emission_limit {k} {
    variable emission_limits
    dict get $emission_limits [emission_band $k]
}
