#-------------------------------------------------------------------------------
# s21_sweep.tcl  S21 of both macros from 0.5 fs to 3 fs
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/s21_sweep.tcl bench single|diff
#        tclsh scripts/s21_sweep.tcl run
#        tclsh scripts/s21_sweep.tcl chart
#
# bench is the command bench of sweeps/s21.toml, run starts it for both
# macros under signoff sim and gathers build/s21/points.txt, and chart draws
# doc/s21.png from that file. Sourced from another script, the file only
# defines the procedures.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts plot.tcl]

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

namespace eval s21 {
    variable fs          100e6
    variable code        8
    variable tone_dbm    -30
    variable settle      60n

    # Points in eighths of fs, 0.5 fs to 3 fs
    variable first       4
    variable last        24

    # Linearity check: one run again with every tone 6 dB lower
    variable quiet_db    6.0
    variable linear_db   0.1

    variable config      sweeps/s21.toml
    variable folder      build/s21
    variable chart       doc/s21.png

    # Deck and tone sources of each macro. The fixture's own sources come
    # first, and the first of all carries the tone that is turned by 180
    # degrees. Only the extra sources can be switched off.
    variable macros [dict create \
        single  {deck sweeps/s21/s21.sp      fixture {tone pass}        extra {extra1 extra2 extra3}} \
        diff    {deck sweeps/s21/s21_diff.sp fixture {tone pass second} extra {extra1 extra2}}]

    # Column of the open-circuit source, the fixture's sources and the extra
    # ones together, in both decks
    variable source_column src_all
}

proc s21::macro_setting {macro key} {
    variable macros
    if {![dict exists $macros $macro]} {
        error "s21: no macro named '$macro'"
    }
    dict get $macros $macro $key
}

#-------------------------------------------------------------------------------
# Tones that share a run
#-------------------------------------------------------------------------------

# A tone at n/8 fs has its images at n/8 fs + k fs and k fs - n/8 fs, so
# fraction a and its mirror 1 - a fall in the same bins. Returns the slot 0 to
# 4 that a tone takes: 0 for a whole multiple of fs, 4 for an odd half.
proc s21::slot {eighths} {
    if {![string is integer -strict $eighths] || $eighths <= 0} {
        error "s21: '$eighths' is no positive number of eighths of fs"
    }
    set fraction [expr {$eighths % 8}]
    expr {min($fraction, 8 - $fraction)}
}

proc s21::ratio {eighths} {
    format %.3f [expr {$eighths / 8.0}]
}

proc s21::points {} {
    variable first
    variable last
    set points {}
    for {set eighths $first} {$eighths <= $last} {incr eighths} {
        lappend points $eighths
    }
    return $points
}

# Tones may share a run only in distinct slots
proc s21::check_run {tones} {
    set taken [dict create]
    foreach eighths $tones {
        set slot [slot $eighths]
        if {[dict exists $taken $slot]} {
            error "s21: tones at [ratio [dict get $taken $slot]] fs and [ratio $eighths] fs\
                fall on each other's images"
        }
        dict set taken $slot $eighths
    }
    return $tones
}

# Runs of tones, as many as the fullest slot holds points: run i takes the
# i-th point of every slot
proc s21::plan {points} {
    set slots [dict create]
    foreach eighths [lsort -integer -unique $points] {
        dict lappend slots [slot $eighths] $eighths
    }
    set count 0
    dict for {slot members} $slots {
        set count [expr {max($count, [llength $members])}]
    }
    set runs {}
    for {set index 0} {$index < $count} {incr index} {
        set tones {}
        foreach slot [lsort -integer [dict keys $slots]] {
            set members [dict get $slots $slot]
            if {$index < [llength $members]} {
                lappend tones [lindex $members $index]
            }
        }
        lappend runs [check_run $tones]
    }
    return $runs
}

proc s21::is_pair {tones} {
    foreach eighths $tones {
        if {$eighths % 8 == 0} {
            return 1
        }
    }
    return 0
}

# Deck parameters of one run: the whole multiple of fs, if any, on the first
# source with the run made a pair, the others on the sources that follow
proc s21::run_values {macro tones level_dbm} {
    variable fs
    variable code
    variable settle
    set fixture [macro_setting $macro fixture]
    set extra [macro_setting $macro extra]
    set sources [concat $fixture $extra]

    check_run $tones
    set whole [lmap eighths $tones {expr {$eighths % 8 == 0 ? $eighths : [continue]}}]
    set ordered [concat $whole [lmap eighths $tones {expr {$eighths % 8 != 0 ? $eighths : [continue]}}]]
    if {[llength $ordered] > [llength $sources]} {
        error "s21: [llength $ordered] tones for the [llength $sources] sources of the $macro deck"
    }
    if {[llength $ordered] < [llength $fixture]} {
        error "s21: [llength $ordered] tones leave a source of the $macro fixture, which cannot be\
            switched off, without a tone"
    }

    set values [dict create fs $fs code $code settle $settle window "{8/fs}" \
        pair [expr {[llength $whole] > 0}] tone_phase 0 extra_dbm $level_dbm]
    foreach source $sources eighths $ordered {
        if {$source in $extra} {
            dict set values ${source}_on [expr {$eighths ne {}}]
        } else {
            dict set values ${source}_dbm $level_dbm
        }

        # A source that is off still needs a frequency
        if {$eighths eq {}} {
            set eighths 1
        }
        dict set values ${source}_freq "{$eighths*fs/8}"
    }
    return $values
}

#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

# Out and source phasors of one tone. A whole multiple of fs is read as half
# the difference of the pair, which removes the clock lines in its bin; any
# other tone as half the sum, or from the one run.
proc s21::phasors {runs eighths fs start window} {
    variable source_column
    set frequency [expr {$eighths * $fs / 8.0}]
    set columns [list [bench::signal out] $source_column]
    if {[llength $runs] == 1} {
        if {$eighths % 8 == 0} {
            error "s21: the tone at [ratio $eighths] fs needs a pair of runs"
        }
        set run [lindex $runs 0]
        return [lmap column $columns {bench::phasor $run $column $frequency $start $window}]
    }
    if {[llength $runs] != 2} {
        error "s21: [llength $runs] runs, not one or a pair"
    }
    lassign $runs run0 run180
    lmap column $columns {
        set at0 [bench::phasor $run0 $column $frequency $start $window]
        set at180 [bench::phasor $run180 $column $frequency $start $window]
        if {$eighths % 8 == 0} {
            measure::residue $at0 $at180
        } else {
            measure::cscale [measure::cadd $at0 $at180] 0.5
        }
    }
}

# S21 in dB of each tone of one run, as a dict from eighths of fs
proc s21::tone_s21 {runs tones fs start window} {
    set answer [dict create]
    foreach eighths $tones {
        lassign [phasors $runs $eighths $fs $start $window] out source
        dict set answer $eighths [expr {-[measure::loss_db [measure::s21 $out $source]]}]
    }
    return $answer
}

# One run folder: its log, the phase order of the gates and every tone
proc s21::read_run {folder tones vdd} {
    variable fs
    variable settle
    measure::check_log [file join $folder run.log]
    set files phase0.dat
    if {[is_pair $tones]} {
        lappend files phase180.dat
    }
    set start [bench::spice_number $settle]
    set runs [lmap name $files {measure::read_wrdata [file join $folder $name]}]
    foreach data $runs {
        bench::check_phases $data $fs $start $vdd
    }
    tone_s21 $runs $tones $fs $start [expr {8.0 / $fs}]
}

#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------

proc s21::run_name {index {quiet 0}} {
    format run%d%s $index [expr {$quiet ? "_quiet" : ""}]
}

# Every run of one macro at the corner's own supply and temperature. Points
# go to points.txt in SIGNOFF_DIR and figures to standard output.
proc s21::bench {macro} {
    variable tone_dbm
    variable quiet_db
    variable linear_db
    variable fs
    variable code

    bench::use_macro $macro
    set deck [file join $::root [macro_setting $macro deck]]
    set base [trim::env SIGNOFF_DIR]
    set vdd [trim::env SIGNOFF_VDD]
    set trim::jobs_at_once [trim::pool_size]

    set runs [plan [points]]
    set quiet_index [lsearch -exact [lmap tones $runs {expr {8 in $tones}}] 1]
    if {$quiet_index < 0} {
        error "s21: no run holds the tone at fs for the linearity check"
    }

    # Decks
    set decks {}
    set index 0
    foreach tones $runs {
        puts stderr "[run_name $index]: tones at [join [lmap n $tones {ratio $n}] {, }] fs"
        lappend decks [list [run_name $index] [trim::deck own [run_values $macro $tones $tone_dbm] $deck]]
        incr index
    }
    set quiet_tones [lindex $runs $quiet_index]
    lappend decks [list [run_name $quiet_index 1] \
        [trim::deck own [run_values $macro $quiet_tones [expr {$tone_dbm - $quiet_db}]] $deck]]

    set before [bench::children_cpu s21]
    set folders [trim::simulate $decks]
    set cpu [expr {[bench::children_cpu s21] - $before}]

    # Figures
    set points [dict create]
    set index 0
    foreach tones $runs {
        set name [run_name $index]
        if {[catch {read_run [dict get $folders $name] $tones $vdd} values]} {
            error "s21: run $name: $values"
        }
        set points [dict merge $points $values]
        incr index
    }
    set name [run_name $quiet_index 1]
    if {[catch {read_run [dict get $folders $name] $quiet_tones $vdd} quiet]} {
        error "s21: run $name: $quiet"
    }
    set change 0.0
    dict for {eighths value} $quiet {
        set change [expr {max($change, abs($value - [dict get $points $eighths]))}]
    }

    set channel [open [file join $base points.txt] w]
    puts $channel [format "# %s macro, fs = %g MHz, code %d, tones at %g dBm" \
        $macro [expr {$fs / 1e6}] $code $tone_dbm]
    puts $channel [format "# conditions %s V, %s C" $vdd [trim::env SIGNOFF_TEMP]]
    puts $channel [format "# cpu_s %.1f" $cpu]
    puts $channel [format "# linearity %.3f dB, the largest change of S21 at %g dB lower level" \
        $change $quiet_db]
    foreach eighths [lsort -integer [dict keys $points]] {
        puts $channel [format "%s %s %.3f" $macro [ratio $eighths] [dict get $points $eighths]]
        puts [format "s21_%s_db = %.3f" [string map {. p} [ratio $eighths]] [dict get $points $eighths]]
    }
    close $channel
    puts [format "linearity_change_db = %.3f" $change]
    puts [format "cpu_s = %.1f" $cpu]
    if {$change > $linear_db} {
        error [format "s21: S21 moves by %.3f dB when the tones drop by %g dB, over %g dB,\
            so the tones are too strong" $change $quiet_db $linear_db]
    }
}

#-------------------------------------------------------------------------------
# Sweep of both macros
#-------------------------------------------------------------------------------

# Points of one bench run as a dict from f/fs to S21 in dB, with the CPU
# seconds and linearity change of its header
proc s21::read_bench {path macro} {
    set values [dict create]
    set header [dict create]
    set number 0
    foreach line [split [string trim [bench::read_file $path "s21: no points file $path"]] \n] {
        incr number
        if {[regexp {^# cpu_s (\S+)$} $line -> cpu]} {
            dict set header cpu_s $cpu
        } elseif {[regexp {^# linearity (\S+) dB} $line -> change]} {
            dict set header linearity_db $change
        } elseif {[regexp {^# conditions (.+)$} $line -> conditions]} {
            dict set header conditions $conditions
        } elseif {[string match #* $line]} {
            continue
        } elseif {[llength $line] != 3 || [lindex $line 0] ne $macro
                || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "s21: unparsed line $number of $path: $line"
        } else {
            dict set values [lindex $line 1] [lindex $line 2]
        }
    }
    foreach key {cpu_s linearity_db} {
        if {![dict exists $header $key] || ![string is double -strict [dict get $header $key]]} {
            error "s21: $path holds no $key"
        }
    }
    if {![dict exists $header conditions]} {
        error "s21: $path names no conditions"
    }
    check_points $values $path
    dict set header values $values
    return $header
}

# Exactly the sweep's points, each once
proc s21::check_points {values what} {
    set expected [lmap eighths [points] {ratio $eighths}]
    set found [lsort -real [dict keys $values]]
    if {[llength $found] != [llength $expected]} {
        error "s21: $what holds [llength $found] points, not [llength $expected]"
    }
    foreach ratio $found want $expected {
        if {abs($ratio - $want) > 1e-6} {
            error "s21: $what holds a point at $ratio fs, where $want fs is expected"
        }
    }
}

# signoff sim of each macro's bench in turn, with the pool size that the
# caller gives in DANTRAP_JOBS, then build/s21/points.txt
proc s21::run {} {
    variable config
    variable folder
    variable fs
    variable code
    variable tone_dbm
    cd $::root
    file mkdir $folder
    set commit [bench::commit s21]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    set results [dict create]
    foreach macro {single diff} {
        set out [file join $folder $macro]
        set log [file join $folder $macro.log]
        set began [clock seconds]
        set command [list signoff sim $config s21_$macro --corner tt --samples 0 --out $out]
        puts stderr "s21: [join $command] > $log"
        if {[catch {exec {*}$command >$log 2>@1} message]} {
            error "s21: signoff sim of the $macro macro failed, see $log: [string range $message 0 300]"
        }
        set bench [read_bench [file join $out spec s21_$macro tt points.txt] $macro]
        dict set bench wall_s [expr {[clock seconds] - $began}]
        dict set results $macro $bench
    }

    set channel [open [file join $folder points.txt] w]
    puts $channel "# commit $commit"
    puts $channel "# date $date"
    puts $channel "# corner tt"
    set conditions [lsort -unique [lmap macro {single diff} {dict get $results $macro conditions}]]
    if {[llength $conditions] != 1} {
        error "s21: the two benches ran at different conditions: [join $conditions { and }]"
    }
    puts $channel "# conditions [lindex $conditions 0]"
    puts $channel "# config $config"
    puts $channel "# views schematic"
    puts $channel [format "# fs_mhz %g" [expr {$fs / 1e6}]]
    puts $channel "# code $code"
    puts $channel "# tone_dbm $tone_dbm"
    foreach macro {single diff} {
        foreach key {cpu_s wall_s linearity_db} {
            puts $channel "# ${key}_$macro [dict get $results $macro $key]"
        }
    }
    puts $channel "# macro f/fs s21_db"
    foreach macro {single diff} {
        set values [dict get $results $macro values]
        foreach ratio [lsort -real [dict keys $values]] {
            puts $channel [format "%-6s %s %8.3f" $macro $ratio [dict get $values $ratio]]
        }
    }
    close $channel
}

# build/s21/points.txt as a dict: header keys, and values of each macro
proc s21::read_points {path} {
    set answer [dict create values [dict create single {} diff {}]]
    set number 0
    foreach line [split [string trim [bench::read_file $path "s21: no points file $path"]] \n] {
        incr number
        if {[regexp {^#\s+(\S+)\s+(.+)$} $line -> key value]} {
            dict set answer $key $value
            continue
        }
        lassign $line macro ratio value
        if {[llength $line] != 3 || $macro ni {single diff}
                || ![string is double -strict $ratio] || ![string is double -strict $value]} {
            error "s21: unparsed line $number of $path: $line"
        }
        dict set answer values $macro $ratio $value
    }
    foreach key {commit corner conditions code fs_mhz views} {
        if {![dict exists $answer $key]} {
            error "s21: $path names no $key"
        }
    }
    foreach macro {single diff} {
        check_points [dict get $answer values $macro] "$path for the $macro macro"
    }
    return $answer
}

proc s21::draw {path png} {
    set points [read_points $path]
    set series {}
    foreach macro {single diff} label {single-ended differential} {
        set line {}
        dict for {ratio value} [dict get $points values $macro] {
            lappend line $ratio $value
        }
        lappend series [dict create label $label points $line style both]
    }
    set title [format "S21 at %s, fs = %s MHz, code %s" [dict get $points corner] \
        [dict get $points fs_mhz] [dict get $points code]]
    plot::chart $png [list title $title xlabel {Frequency / fs} ylabel {S21 (dB)} \
        x {0.5 3 0.25} y {-35 0 5} legend bottom_right] $series
    plot::caption $png [format "make s21-png at commit %s, corner %s (%s), transistors from the %ss" \
        [dict get $points commit] [dict get $points corner] [dict get $points conditions] \
        [dict get $points views]]
}

#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

proc s21::main {mode args} {
    variable folder
    variable chart
    switch -- $mode {
        bench {
            if {[llength $args] != 1} {
                error "s21: bench takes the macro, single or diff"
            }
            bench [lindex $args 0]
        }
        run {
            run
        }
        chart {
            draw [file join $::root $folder points.txt] [file join $::root $chart]
        }
        default {
            error "s21: mode must be bench, run or chart, not '$mode'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1} {
        puts stderr "usage: tclsh scripts/s21_sweep.tcl bench single|diff | run | chart"
        exit 2
    }
    if {[catch {s21::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
