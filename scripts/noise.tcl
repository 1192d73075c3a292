#-------------------------------------------------------------------------------
# noise.tcl  Noise estimates of the switched-RC notch
#-------------------------------------------------------------------------------

package provide dantrap::noise 1.0
source [file join [file dirname [info script]] bench.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# A finite number, or an error naming the quantity
proc noise::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value)}} size]
            || $size > 1e300} {
        error "noise: $name is '$value', which is no finite number"
    }
    return $value
}

proc noise::positive {name value} {
    if {[number $name $value] <= 0.0} {
        error "noise: $name must be positive, not $value"
    }
    return $value
}

#-------------------------------------------------------------------------------
# Passband noise figure, equation (12)
#-------------------------------------------------------------------------------

proc noise::check_path {rsw nd rs rl} {
    if {[number "the switch resistance" $rsw] < 0.0} {
        error "noise: the switch resistance must not be negative, not $rsw"
    }
    positive "N.D" $nd
    if {$nd > 1.0} {
        error "noise: N.D of $nd means overlapping paths, which equation (12) does not cover"
    }
    positive "the source resistance" $rs
    positive "the load resistance" $rl
}

# Passband voltage gain from the source's open-circuit voltage, with the tank
# taken as a short and the handover gap as a mixer that opens the loop
proc noise::gain {rsw nd {rs 50.0} {rl 50.0}} {
    check_path $rsw $nd $rs $rl
    expr {$nd * $rl / ($rl + $rs + $rsw)}
}

# Loss of the same model, referred to a 50 ohm thru
proc noise::loss_db {rsw nd {rs 50.0} {rl 50.0}} {
    set thru [expr {$rl / ($rl + $rs)}]
    expr {20.0 * log10($thru / [gain $rsw $nd $rs $rl])}
}

# Output noise in units of 4kT. The sum over every n >= 1 of
# (2/(n pi) sin(n pi x))^2 is exactly 2x(1-x) for 0 <= x <= 1, so the series
# is taken whole rather than cut at some harmonic.
proc noise::output {rsw nd {rs 50.0} {rl 50.0}} {
    check_path $rsw $nd $rs $rl
    set scale [expr {$rl / ($rl + $rs + $rsw)}]
    set gap [expr {1.0 - $nd}]
    set folded [expr {2.0 * $gap * (1.0 - $gap)}]
    expr {$scale * $scale * ($nd * $nd + $folded) * ($rs + $rsw)}
}

proc noise::factor {rsw nd {rs 50.0} {rl 50.0}} {
    set gain [gain $rsw $nd $rs $rl]
    expr {[output $rsw $nd $rs $rl] / ($gain * $gain * $rs)}
}

proc noise::figure_db {rsw nd {rs 50.0} {rl 50.0}} {
    expr {10.0 * log10([factor $rsw $nd $rs $rl])}
}

#-------------------------------------------------------------------------------
# Densities
#-------------------------------------------------------------------------------

# Integral of a one-sided density over frequency from low to the last point.
# Each segment is taken as a power law, which is exact for the white and
# 1/f^2 parts of a node's spectrum. The density at low is interpolated.
proc noise::integrate {frequencies densities low} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a density needs two or more points, each with a frequency"
    }
    set previous {}
    foreach f $frequencies s $densities {
        positive "a frequency" $f
        positive "a density" $s
        if {$previous ne {} && $f <= [lindex $previous 0]} {
            error "noise: the frequencies do not rise at $f Hz"
        }
        set previous [list $f $s]
    }
    positive "the lower frequency" $low
    if {$low < [lindex $frequencies 0] || $low >= [lindex $frequencies end]} {
        error "noise: the lower frequency $low Hz lies outside the density's span"
    }

    set total 0.0
    set previous {}
    foreach f $frequencies s $densities {
        if {$previous ne {}} {
            lassign $previous f1 s1
            if {$f > $low} {
                set exponent [expr {log($s / $s1) / log($f / $f1)}]
                if {$f1 < $low} {
                    set s1 [expr {$s1 * pow($low / $f1, $exponent)}]
                    set f1 $low
                }
                set total [expr {$total + [power_segment $f1 $s1 $f $exponent]}]
            }
        }
        set previous [list $f $s]
    }
    return $total
}

proc noise::power_segment {f1 s1 f2 exponent} {
    if {abs($exponent + 1.0) < 1e-9} {
        return [expr {$s1 * $f1 * log($f2 / $f1)}]
    }
    expr {$s1 * $f1 / ($exponent + 1.0) * (pow($f2 / $f1, $exponent + 1.0) - 1.0)}
}

#-------------------------------------------------------------------------------
# Handover jitter
#-------------------------------------------------------------------------------

# Lowest frequency that moves an edge. A node crossing its switching point
# has integrated its noise current since it left the rail, a time of swing
# over slew; on a capacitive node that equals the voltage density integrated
# from 1/(2 pi^2) of the inverse of that time.
proc noise::lower_frequency {slew swing} {
    positive "the slew" $slew
    positive "the swing" $swing
    expr {$slew / (2.0 * acos(-1.0) ** 2 * $swing)}
}

# Rms timing error of one stage from its output density at the switching
# point and its slew there
proc noise::stage_jitter {frequencies densities slew swing} {
    set low [lower_frequency $slew $swing]
    expr {sqrt([integrate $frequencies $densities $low]) / $slew}
}

proc noise::quadrature {values} {
    if {[llength $values] == 0} {
        error "noise: no values to sum"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number "a value" $value] ** 2}]
    }
    expr {sqrt($sum)}
}

#-------------------------------------------------------------------------------
# Transmitter at fs
#-------------------------------------------------------------------------------

# Open-circuit peak voltage of a source that delivers dbm into a matched load
proc noise::source_peak {dbm {rs 50.0}} {
    number "the tone power" $dbm
    positive "the source resistance" $rs
    expr {2.0 * sqrt(2.0 * $rs * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# Largest difference between adjacent path capacitors with a tone at fs.
# The switched capacitors carry the source voltage less what reaches the
# load, and each holds the tone's mean over its own eighth of the period.
proc noise::capacitor_step {peak depth_db {paths 8}} {
    positive "the tone peak" $peak
    positive "the notch depth" $depth_db
    if {![string is integer -strict $paths] || $paths < 2} {
        error "noise: the path count must be an integer of at least 2, not $paths"
    }
    set half_window [expr {acos(-1.0) / $paths}]
    set held [expr {$peak * (1.0 - pow(10.0, -$depth_db / 20.0)) * sin($half_window) / $half_window}]
    expr {2.0 * $held * sin($half_window)}
}

# One-sided output density of the handover errors. Each handover moves a step
# of the staircase by the jitter, which leaves a pulse of area step times
# timing error. These pulses come at paths times fs, their steps follow the
# tone, so the mean square step is half the largest, and gain takes them to
# the load.
proc noise::handover_density {step jitter fs gain {paths 8}} {
    number "the capacitor step" $step
    number "the jitter" $jitter
    positive "fs" $fs
    positive "the gain" $gain
    expr {2.0 * $paths * $fs * $gain ** 2 * 0.5 * $step ** 2 * $jitter ** 2}
}

# The same density as a multiple of the source's own noise at the load, the
# source at 290 K
proc noise::source_multiple {density gain {rs 50.0}} {
    variable boltzmann
    number "the density" $density
    positive "the gain" $gain
    positive "the source resistance" $rs
    expr {$density / ($gain ** 2 * 4.0 * $boltzmann * 290.0 * $rs)}
}

#-------------------------------------------------------------------------------
# Noise testbench
#-------------------------------------------------------------------------------

# Share of a device's thermal noise that the testbench reads: the density it
# puts at the output, divided by the transfer from its own noise current,
# against 4kT times its conductance at the deck's temperature
proc noise::thermal_ratio {part transfer conductance celsius} {
    variable boltzmann
    number "the output part" $part
    positive "the transfer" $transfer
    positive "the conductance" $conductance
    set kelvin [expr {[number "the temperature" $celsius] + 273.15}]
    if {$kelvin <= 0.0} {
        error "noise: $celsius C is below absolute zero"
    }
    expr {$part / ($transfer ** 2) / (4.0 * $boltzmann * $kelvin * $conductance)}
}

#-------------------------------------------------------------------------------
# Simulator output
#-------------------------------------------------------------------------------

# Figures printed as "name = value" in a log, each exactly once and finite
proc noise::read_figures {path names} {
    set text [bench::read_file $path "noise: no log $path"]
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
        if {[llength $lines] != 1} {
            error "noise: $path prints $name [llength $lines] times, not once"
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value]} {
            error "noise: $path has a garbled line for $name: [string trim [lindex $lines 0]]"
        }
        dict set figures $name [number "$name in $path" $value]
    }
    return $figures
}

# Sum of the columns whose names match pattern, point by point. A pattern that
# matches no column is an error, because a device the simulator left silent
# has no part at all.
proc noise::part {columns pattern} {
    set sum {}
    set found 0
    dict for {name values} $columns {
        if {![regexp -- $pattern $name]} {
            continue
        }
        incr found
        if {$sum eq {}} {
            set sum [lrepeat [llength $values] 0.0]
        }
        set sum [lmap total $sum value $values {expr {$total + $value}}]
    }
    if {!$found} {
        error "noise: no noise part matches $pattern"
    }
    return $sum
}

# Device parts of an ngspice noise table written with wrdata and wr_vecnames.
# Part names can hold spaces, so the header is split where a name begins.
# Each device's total is kept and its generators, named after it with an
# underscore, are left out so that nothing is counted twice. PSP names two
# of its generators alike, which is allowed for generators only. Returns a dict
# of frequency, onoise_spectrum and every device total.
proc noise::read_parts {path} {
    set lines [split [string trim [bench::read_file $path "noise: no noise table $path"]] "\n"]
    set names [regexp -all -inline \
        {(?:onoise_|inoise_|frequency)\S*(?:\s+(?!onoise_|inoise_|frequency)\S+)*} \
        [string trim [lindex $lines 0]]]
    if {[lindex $names 0] ne "frequency" || "onoise_spectrum" ni $names} {
        error "noise: $path has no frequency and onoise_spectrum columns"
    }
    if {[llength $lines] < 2} {
        error "noise: $path holds no frequency"
    }

    set columns [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "noise: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        set seen [dict create]
        foreach name $names value $fields {
            number "$name on line $number of $path" $value
            dict incr seen $name
            set count [dict get $seen $name]
            if {$count > 1} {
                if {$name eq "frequency"} {
                    if {$value != [lindex [dict get $columns $name] end]} {
                        error "noise: $path has two frequencies on line $number"
                    }
                    continue
                }
                set name "$name#$count"
            }
            dict lappend columns $name $value
        }
    }

    set totals [dict create]
    dict for {name values} $columns {
        set generator 0
        foreach other [dict keys $columns] {
            if {[string match "${other}_*" $name]} {
                set generator 1
                break
            }
        }
        if {$generator} {
            continue
        }
        if {[string first # $name] >= 0} {
            error "noise: $path holds [lindex [split $name #] 0] twice"
        }
        dict set totals $name $values
    }
    return $totals
}
