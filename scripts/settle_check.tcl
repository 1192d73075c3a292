#-------------------------------------------------------------------------------
# settle_check.tcl  Phase-path settle against a longer reference
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/settle_check.tcl run
#        tclsh scripts/settle_check.tcl record FOLDER RECORD STATUS
#
# run is a command bench under signoff (sweeps/settle_check.toml), which
# writes settle_check.txt into SIGNOFF_DIR. record reads that file of every
# corner under FOLDER, writes RECORD and exits 1 on any miss, on a file it
# cannot read, or when STATUS, the exit status of signoff, is not 0.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]
source [file join $root scripts noise.tcl]

namespace eval settle {
    variable reference  [dict create 100e6 40n 250e6 40n]
    variable corners    {tt ss_cold ff_hot}
    variable db         0.1
    variable gap_ps     0.5
    variable file_name  settle_check.txt
    variable generator  scripts/settle_check.tcl
    variable guarded    {}
    variable cpu        0.0
    variable entered    0.0
}

#-------------------------------------------------------------------------------
# Figures and their tolerances
#-------------------------------------------------------------------------------

# A figure is {name unit tolerance wrap value}. A wrap above zero is the
# period of a time that is compared modulo that period.
proc settle::figure {name unit value {wrap 0}} {
    variable db
    variable gap_ps
    switch -- $unit {
        dB   { set tolerance $db }
        ps   { set tolerance $gap_ps }
        code { set tolerance 0 }
        default { error "settle: no tolerance for unit '$unit'" }
    }
    list $name $unit $tolerance $wrap $value
}

# N·D holds 0.5 ps on every window
proc settle::duty_figure {name value fs} {
    variable gap_ps
    list $name N.D [expr {$model::paths * $fs * $gap_ps * 1e-12}] 0 $value
}

proc settle::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "settle: $what is '$value', which is no number"
    }
    return $value
}

# Difference of short against reference, a wrapped time taken the short way
# round the period
proc settle::difference {reference short wrap} {
    number $reference "the reference value"
    number $short "the short value"
    set difference [expr {$short - $reference}]
    if {$wrap > 0} {
        set difference [expr {fmod($difference, $wrap)}]
        if {$difference > 0.5 * $wrap} {
            set difference [expr {$difference - $wrap}]
        } elseif {$difference <= -0.5 * $wrap} {
            set difference [expr {$difference + $wrap}]
        }
    }
    return $difference
}

# Verdicts of a list of {name unit tolerance wrap reference short}, each as
# the same list with its difference and met or missed added. A figure that
# one settle lacks is missed.
proc settle::compare {pairs} {
    set verdicts {}
    foreach pair $pairs {
        lassign $pair name unit tolerance wrap reference short
        number $tolerance "the tolerance of $name"
        if {$reference eq "absent" || $short eq "absent"} {
            lappend verdicts [list {*}$pair absent missed]
            continue
        }
        if {$reference eq "failed" || $short eq "failed"} {
            lappend verdicts [list {*}$pair failed [expr {$reference eq $short ? "met" : "missed"}]]
            continue
        }
        set difference [difference $reference $short $wrap]
        lappend verdicts [list {*}$pair $difference \
            [expr {abs($difference) <= $tolerance * (1.0 + 1e-9) ? "met" : "missed"}]]
    }
    return $verdicts
}

# Pairs of two figure lists, by name, in the order of the reference
proc settle::pair {reference short} {
    set found [dict create]
    foreach item $short {
        lassign $item name unit tolerance wrap value
        if {[dict exists $found $name]} {
            error "settle: the short settle gives $name twice"
        }
        dict set found $name $item
    }
    set pairs {}
    set seen [dict create]
    foreach item $reference {
        lassign $item name unit tolerance wrap value
        if {[dict exists $seen $name]} {
            error "settle: the reference settle gives $name twice"
        }
        dict set seen $name 1
        set other absent
        if {[dict exists $found $name]} {
            set other [lindex [dict get $found $name] 4]
        }
        lappend pairs [list $name $unit $tolerance $wrap $value $other]
    }
    foreach item $short {
        lassign $item name unit tolerance wrap value
        if {![dict exists $seen $name]} {
            lappend pairs [list $name $unit $tolerance $wrap absent $value]
        }
    }
    return $pairs
}

# The verdict of the given unit whose difference takes the largest share of
# its tolerance, or {} if there is none
proc settle::largest {verdicts unit} {
    set worst {}
    set worst_share -1.0
    foreach verdict $verdicts {
        lassign $verdict name kind tolerance wrap reference short difference
        if {$kind ne $unit} {
            continue
        }
        if {$difference eq "absent" || $difference eq "failed"} {
            if {[lindex $verdict 7] eq "missed"} {
                return $verdict
            }
            continue
        }
        set share [expr {$tolerance > 0 ? abs($difference) / $tolerance : (abs($difference) > 0 ? 1e300 : 0.0)}]
        if {$share > $worst_share} {
            set worst $verdict
            set worst_share $share
        }
    }
    return $worst
}

#-------------------------------------------------------------------------------
# Model figures at one settle
#-------------------------------------------------------------------------------

proc settle::tag {fs} {
    format fs%d [expr {int($fs / 1e6)}]
}

# Counts every guard judgement that the trim makes
proc settle::drift {code} {
    variable guarded
    if {$code ni $guarded} {
        lappend guarded $code
    }
    model::trim_drift $code
}

# Every figure that the phase-path runs feed in the model and model_trim
# benches, with the phase runs made at model::phase_settle
proc settle::model_figures {own} {
    variable guarded
    set figures {}

    # Agreement at the default code
    set code $trim::default_code
    model::simulate {} [lmap fs $trim::fs_list {list $own $fs $code}]
    foreach fs $trim::fs_list {
        lappend figures [figure [format depth_code%02d_%s $code [tag $fs]] dB \
            [dict get [model::figures $own $fs $code] rejection]]
    }

    # Trim and its guard
    set guarded {}
    lassign [trim::search model::trim_step settle::drift] kept steps
    lappend figures [figure kept_code code $kept]
    foreach step $steps {
        set code [dict get $step code]
        foreach key {rejection_fs100 rejection_fs250 loss_fs100 loss_fs250 s11_fs250} {
            lappend figures [figure [format step_code%02d_%s $code $key] dB [dict get $step $key]]
        }
    }
    foreach code $guarded {
        foreach name {hot cold} {
            foreach fs $trim::fs_list {
                lappend figures [figure [format guard_code%02d_%s_rejection_%s $code $name [tag $fs]] dB \
                    [dict get [model::figures $name $fs $code] rejection]]
            }
        }
    }

    # Noise estimate at the kept code
    if {$kept >= 0} {
        model::simulate {} [lmap fs $trim::fs_list {list $own $fs $kept}]
        foreach fs $trim::fs_list {
            set paths [dict get [model::params_at $own $fs $kept] paths]
            set rsw [model::mean [lmap path $paths {dict get $path rsw}]]
            set nd [expr {[tcl::mathop::+ {*}[lmap path $paths {dict get $path width}]] * $fs}]

            # model_trim prints an estimate that equation (12) does not cover
            # (N·D above 1) as failed, so the check compares it as failed
            if {[catch {noise::figure_db $rsw $nd} nf]} {
                trim::say "noise estimate at [tag $fs] failed: $nf"
                set nf failed
            }
            lappend figures [figure nf_kept_[tag $fs] dB $nf]
        }
    }

    # Windows of every phase run
    foreach name [lsort [dict keys $model::windows]] {
        if {![regexp {^(\w+)_model_phase_fs(\d+)_code(\d+)$} $name -> conditions mhz code]} {
            error "settle: no conditions in the run name $name"
        }
        set fs [expr {$mhz * 1e6}]
        set period [expr {1e12 / $fs}]
        set run [format %s_fs%d_code%02d $conditions $mhz [scan $code %d]]
        set paths [dict get [model::params_at $conditions $fs [scan $code %d]] paths]
        set nd [expr {[tcl::mathop::+ {*}[lmap path $paths {dict get $path width}]] * $fs}]
        lappend figures [duty_figure ${run}_nd $nd $fs]
        for {set k 0} {$k < $model::paths} {incr k} {
            set path [lindex $paths $k]
            set next [lindex $paths [expr {($k + 1) % $model::paths}]]
            set start [expr {1e12 * [dict get $path start]}]
            set width [expr {1e12 * [dict get $path width]}]
            set gap [expr {fmod(1e12 * [dict get $next start] - $start - $width + 1.5 * $period, $period) - 0.5 * $period}]
            lappend figures [figure ${run}_start$k ps $start $period]
            lappend figures [figure ${run}_width$k ps $width]
            lappend figures [figure ${run}_gap$k ps $gap]
        }
    }
    return $figures
}

#-------------------------------------------------------------------------------
# CPU time of the simulations
#-------------------------------------------------------------------------------

proc settle::simulate_enter {args} {
    variable entered
    set entered [bench::children_cpu settle]
}

proc settle::simulate_leave {args} {
    variable entered
    variable cpu
    set cpu [expr {$cpu + [bench::children_cpu settle] - $entered}]
}

#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------

# The settle of each fs in a dict, checked against the reference
proc settle::settles {text} {
    variable reference
    if {[catch {dict size $text}] || [dict size $text] != [dict size $reference]} {
        error "settle: '$text' is not one settle for each of [join [dict keys $reference] { and }] Hz"
    }
    set settles [dict create]
    dict for {fs value} $reference {
        set found {}
        dict for {frequency settle} $text {
            if {[string is double -strict $frequency] && abs($frequency - $fs) < 1.0} {
                set found $settle
            }
        }
        if {$found eq {}} {
            error "settle: '$text' gives no settle for fs = $fs"
        }
        if {[bench::spice_number $found] > [bench::spice_number $value]} {
            error "settle: the settle $found at fs = $fs is longer than the reference $value"
        }
        dict set settles $fs $found
    }
    return $settles
}

proc settle::run {} {
    variable reference
    variable file_name
    variable cpu
    set base [trim::env SIGNOFF_DIR]
    set text $model::phase_settle
    set origin signed-off
    if {[info exists ::env(DANTRAP_SETTLE)] && $::env(DANTRAP_SETTLE) ne ""} {
        set text $::env(DANTRAP_SETTLE)
        set origin candidate
    }
    set short [settles $text]
    set trim::jobs_at_once [trim::pool_size]
    set trim::log [open [file join $base settle_check.log] w]
    trim::say "corner [trim::env SIGNOFF_CORNER], phase-path settles $short against $reference"
    set model::compiled [model::compile [file join $base model]]
    set own [trim::own_name]

    # Core runs, which no settle touches, made once
    set conditions [lsort -unique [list $own trim hot cold]]
    set ::env(SIGNOFF_DIR) [file join $base cores]
    set before [bench::children_cpu settle]
    set folders [trim::simulate [lmap name $conditions {
        list [model::core_name $name] [trim::deck $name {} $model::core_deck]
    }]]
    set core_cpu [expr {[bench::children_cpu settle] - $before}]
    foreach name $conditions {
        set folder [dict get $folders [model::core_name $name]]
        if {[catch {model::read_core $folder} figures options]} {
            trim::failed_run [model::core_name $name] $figures $options
        }
        dict set model::cores $name $figures
    }

    # Phase runs and the model at each settle
    trace add execution model::simulate enter settle::simulate_enter
    trace add execution model::simulate leave settle::simulate_leave
    set results [dict create]
    foreach {label settle} [list reference $reference short $short] {
        set ::env(SIGNOFF_DIR) [file join $base $label]
        set model::phase_settle $settle
        set model::windows [dict create]
        set cpu 0.0
        trim::say "settle $settle"
        set figures [model_figures $own]
        dict set results $label [dict create figures $figures cpu $cpu runs [dict size $model::windows]]
    }
    set ::env(SIGNOFF_DIR) $base

    # Record of the corner
    set pairs [pair [dict get $results reference figures] [dict get $results short figures]]
    set channel [open [file join $base $file_name] w]
    puts $channel "corner [trim::env SIGNOFF_CORNER]"
    puts $channel "origin $origin"
    dict for {fs value} $reference {
        puts $channel "settle [tag $fs] $value [dict get $short $fs]"
    }
    puts $channel [format "cpu %.1f %.1f %.1f" $core_cpu [dict get $results reference cpu] [dict get $results short cpu]]
    puts $channel "runs [dict get $results reference runs] [dict get $results short runs]"
    foreach pair $pairs {
        puts $channel "figure [join $pair { }]"
    }
    puts $channel end
    close $channel

    set verdicts [compare $pairs]
    set misses [llength [lsearch -all -index 7 $verdicts missed]]
    foreach verdict $verdicts {
        if {[lindex $verdict 7] eq "missed"} {
            trim::say "missed: [join $verdict { }]"
        }
    }
    puts "misses = $misses"
    puts "figures = [llength $verdicts]"
    puts [format "cpu_reference_s = %.1f" [dict get $results reference cpu]]
    puts [format "cpu_short_s = %.1f" [dict get $results short cpu]]
    close $trim::log
    set trim::log {}
}

#-------------------------------------------------------------------------------
# Record
#-------------------------------------------------------------------------------

# One corner's file as a dict of corner, settles, cpu, runs and pairs
proc settle::read_corner {path} {
    set record [dict create pairs {}]
    set ended 0
    foreach line [split [bench::read_file $path "settle: no corner file $path"] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$ended} {
            error "settle: $path has lines after its end"
        }
        set key [lindex $fields 0]
        switch -- $key {
            corner - origin {
                if {[llength $fields] != 2
                        || ($key eq "origin" && [lindex $fields 1] ni {signed-off candidate})} {
                    error "settle: $path has a garbled line: $line"
                }
                dict set record $key [lindex $fields 1]
            }
            settle {
                if {[llength $fields] != 4 || ![regexp {^fs\d+$} [lindex $fields 1]]} {
                    error "settle: $path has a garbled line: $line"
                }
                foreach value [lrange $fields 2 end] {
                    bench::spice_number $value
                }
                dict set record settles [lindex $fields 1] [lrange $fields 2 end]
            }
            cpu - runs {
                if {[llength $fields] != ($key eq "cpu" ? 4 : 3)} {
                    error "settle: $path has a garbled line: $line"
                }
                foreach value [lrange $fields 1 end] {
                    number $value "a $key value of $path"
                }
                dict set record $key [lrange $fields 1 end]
            }
            figure {
                if {[llength $fields] != 7} {
                    error "settle: $path has a garbled line: $line"
                }
                lassign $fields - name unit tolerance wrap reference short
                number $tolerance "the tolerance of $name"
                number $wrap "the period of $name"
                foreach value [list $reference $short] {
                    if {$value ni {absent failed}} {
                        number $value "$name in $path"
                    }
                }
                dict lappend record pairs [lrange $fields 1 end]
            }
            end {
                set ended 1
            }
            default {
                error "settle: $path has a garbled line: $line"
            }
        }
    }
    if {!$ended} {
        error "settle: $path does not end, so its bench stopped early"
    }
    foreach key {corner origin settles cpu runs} {
        if {![dict exists $record $key]} {
            error "settle: $path gives no $key"
        }
    }
    if {[llength [dict get $record pairs]] == 0} {
        error "settle: $path holds no figure"
    }
    return $record
}

proc settle::format_value {unit value} {
    if {$value in {absent failed}} {
        return $value
    }
    switch -- $unit {
        code    { format %d [expr {int($value)}] }
        N.D     { format %.5f $value }
        default { format %.3f $value }
    }
}

proc settle::nanoseconds {settle} {
    if {[catch {bench::spice_number $settle} seconds]} {
        return $settle
    }
    format "%g ns" [expr {$seconds * 1e9}]
}

proc settle::commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "commit $commit with changes not yet committed"
    }
    return "commit $commit"
}

# Writes the record from the corner files under folder. Returns the number of
# problems, each a missed figure or a corner that could not be read.
proc settle::record {folder path status} {
    variable corners
    variable file_name
    variable generator
    variable db
    variable gap_ps
    set problems 0
    set corner_rows {}
    set db_rows {}
    set timing_rows {}
    set failures {}
    set settles {}
    set origin signed-off
    set totals {0.0 0.0}

    foreach corner $corners {
        set file [file join $folder spec settle_check $corner $file_name]
        if {[catch {read_corner $file} record]} {
            lappend failures "$corner: $record"
            incr problems
            continue
        }
        if {[dict get $record corner] ne $corner} {
            lappend failures "$corner: the file is that of corner [dict get $record corner]"
            incr problems
            continue
        }
        if {$settles eq {}} {
            set settles [dict get $record settles]
            set origin [dict get $record origin]
        } elseif {[dict get $record settles] ne $settles || [dict get $record origin] ne $origin} {
            lappend failures "$corner: settles [dict get $record settles] ([dict get $record origin]),\
                not $settles ($origin) as at the other corners"
            incr problems
        }
        set verdicts [compare [dict get $record pairs]]
        set missed [lsearch -all -inline -index 7 $verdicts missed]
        incr problems [llength $missed]
        lassign [dict get $record cpu] core_cpu reference_cpu short_cpu
        lassign [dict get $record runs] reference_runs short_runs
        set totals [list [expr {[lindex $totals 0] + $reference_cpu}] [expr {[lindex $totals 1] + $short_cpu}]]
        lappend corner_rows [list $corner $reference_runs [format %.1f $reference_cpu] $short_runs \
            [format %.1f $short_cpu] [format %.1f $core_cpu] [llength $verdicts] [llength $missed]]

        foreach verdict $verdicts {
            lassign $verdict name unit tolerance wrap reference short difference verdict_text
            if {$unit in {dB code}} {
                lappend db_rows [list $corner $name [format_value $unit $reference] [format_value $unit $short] \
                    [format_value $unit $difference] [format_value $unit $tolerance] $verdict_text]
            }
        }

        # Timing, one row for each phase run
        set runs {}
        foreach verdict $verdicts {
            if {[regexp {^(.+)_(nd|start\d|width\d|gap\d)$} [lindex $verdict 0] -> run]} {
                dict lappend runs $run $verdict
            }
        }
        dict for {run list} $runs {
            set row [list $corner $run]
            foreach pattern {*_start? *_width? *_gap?} {
                set worst [largest [lsearch -all -inline -glob -index 0 $list $pattern] ps]
                if {$worst eq {}} {
                    lappend row none
                } else {
                    lappend row [format_value ps [expr {abs([lindex $worst 6])}]]
                }
            }
            set duty [lsearch -inline -glob -index 0 $list *_nd]
            lappend row [format_value N.D [lindex $duty 4]] [format_value N.D [lindex $duty 5]]
            lappend row [expr {[lsearch -index 7 $list missed] >= 0 ? "missed" : "met"}]
            lappend timing_rows $row
        }
        foreach verdict $missed {
            lappend failures "$corner: [lindex $verdict 0] [format_value [lindex $verdict 1] [lindex $verdict 4]]\
                against [format_value [lindex $verdict 1] [lindex $verdict 5]], tolerance\
                [format_value [lindex $verdict 1] [lindex $verdict 2]]"
        }
    }
    if {$status ne "0"} {
        lappend failures "signoff sim exited with status $status"
        incr problems
    }
    set settle_rows {}
    dict for {tag pair} $settles {
        lassign $pair reference short
        regexp {\d+} $tag mhz
        lappend settle_rows [list $mhz [nanoseconds $reference] [nanoseconds $short]]
    }

    set text {}
    lappend text ".. Generated by $generator (make settle-check) from the runs in"
    lappend text ".. $folder. Edits are lost when the target runs again."
    lappend text ""
    lappend text "Settle of the phase-path runs"
    lappend text "============================="
    lappend text ""
    lappend text "The model and model_trim benches read one period of the eight switch-gate\
        waveforms from a phase-path run (clock buffer, divider, trim DAC, pulse\
        shapers, gate drivers and core, with no tone) after it has settled from its\
        operating point. This record compares every figure that those runs feed at\
        [expr {$origin eq "candidate" ? "a candidate settle, given in place of the one that sign-off takes" : "the settle that sign-off takes"}]\
        (short), with a longer reference run. make settle-check wrote it from\
        [commit], with the extracted core and every other block from its schematic."
    lappend text ""
    lappend text "1. Runs"
    lappend text "-------"
    lappend text ""
    lappend text "The settles of the two sets, before the period that is read, are given in\
        the table below."
    lappend text ""
    lappend text [bench::table {"fs (MHz)" "Reference settle" "Short settle"} $settle_rows]
    lappend text ""
    lappend text "At each corner the phase-path deck ran for every code and condition that the\
        two model benches use: the default code at the corner's own supply and\
        temperature, and each trim step and guard judgement of the trim on the\
        model. Both sets went through the model as the benches take them. The core\
        runs do not depend on the settle, so they were made once a corner and\
        shared. The whole-circuit runs of the model bench were not run, because no\
        phase-path run feeds them, so the agreement figure can move by no more than\
        the model depth. The CPU seconds of each set are the sum over its ngspice\
        runs, one thread each, with three runs side by side. They are listed in the\
        table below."
    lappend text ""
    lappend text [bench::table [list Corner "Runs, reference" "CPU s, reference" "Runs, short" "CPU s, short" \
        "Core runs, CPU s" Figures Missed] $corner_rows]
    lappend text ""
    if {[llength $corner_rows] > 0} {
        lassign $totals reference_total short_total
        lappend text [format "Over the corners the phase-path runs took %.1f CPU seconds at the reference\
            settle and %.1f at the short one, a saving of %.1f CPU seconds (%.0f %%)." \
            $reference_total $short_total [expr {$reference_total - $short_total}] \
            [expr {$reference_total > 0 ? 100.0 * ($reference_total - $short_total) / $reference_total : 0.0}]]
        lappend text ""
    }
    lappend text "2. Tolerances"
    lappend text "-------------"
    lappend text ""
    lappend text "A rejection, loss, S11 or noise figure must lie within $db dB of the\
        reference, and each model window's start, width and gap to the next window\
        within $gap_ps ps. N·D holds $gap_ps ps on each of the eight windows, which is\
        [format %.4f [expr {8 * 100e6 * $gap_ps * 1e-12}]] at 100 MHz and\
        [format %.4f [expr {8 * 250e6 * $gap_ps * 1e-12}]] at 250 MHz. The kept code must be the\
        same. A figure that one settle gives and the other does not is missed, and\
        so is a noise estimate that fails at one settle only (model_trim prints an\
        estimate outside equation (12), with N·D above 1, as failed)."
    lappend text ""
    lappend text "3. Model figures"
    lappend text "----------------"
    lappend text ""
    lappend text "The depths at the default code, the trim steps, the guard's rejection at the\
        hot and cold conditions, the kept code and the noise estimate at the kept\
        code are listed in the table below."
    lappend text ""
    lappend text [bench::table {Corner Figure Reference Short Difference Tolerance Verdict} $db_rows]
    lappend text ""
    lappend text "4. Model windows"
    lappend text "----------------"
    lappend text ""
    lappend text "The largest change of a window's start, width and gap in each phase-path run,\
        in picoseconds, and its N·D at both settles are listed in the table below."
    lappend text ""
    lappend text [bench::table {Corner Run Start Width Gap "N·D, reference" "N·D, short" Verdict} $timing_rows]
    lappend text ""
    lappend text "5. Result"
    lappend text "---------"
    lappend text ""
    if {$problems == 0} {
        lappend text "Every figure lies within its tolerance at every corner, so the short settle\
            keeps the figures of the reference run."
    } else {
        lappend text "The check failed, so the short settle is not shown to keep the figures of\
            the reference run. Each miss and each corner that could not be read is\
            listed below."
        lappend text ""
        foreach failure $failures {
            lappend text "- $failure"
        }
    }
    bench::write_file $path "[wrap [join $text \n]]\n"
    return $problems
}

# Paragraphs wrapped at 78 columns, tables and comments left as they are
proc settle::wrap {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string length $line] <= 78 || [string match "=*" $line] || [string match ".. *" $line]
                || [regexp {^\S+ {2,}} $line]} {
            lappend lines $line
            continue
        }
        lappend lines [bench::fill $line 78 [expr {[string match "- *" $line] ? "  " : ""}]]
    }
    join $lines "\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        run {
            if {[catch {settle::run} message options]} {
                if {$trim::log ne {}} {
                    puts $trim::log "settle check stopped: $message"
                }
                bench::finish_failed settle $message [dict replace $options -errorcode NONE] {}
            }
        }
        record {
            if {[llength $argv] != 4} {
                puts stderr "usage: tclsh scripts/settle_check.tcl record FOLDER RECORD STATUS"
                exit 2
            }
            lassign [lrange $argv 1 end] folder path status
            if {[catch {settle::record $folder $path $status} problems]} {
                puts stderr "settle: $problems"
                exit 1
            }
            puts "settle check: $problems problems, record in $path"
            exit [expr {$problems > 0}]
        }
        default {
            puts stderr "settle: mode must be run or record, not '$mode'"
            exit 2
        }
    }
}
