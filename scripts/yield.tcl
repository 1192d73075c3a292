#-------------------------------------------------------------------------------
# yield.tcl  Mismatch yield run, its records and datasheet
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/yield.tcl run SAMPLES JOBS CODE
#        tclsh scripts/yield.tcl report
#
# Sourced from another script, the file only defines the procedures.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts plot.tcl]

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

namespace eval yield {
    variable config   sweeps/yield.toml
    variable folder   build/yield
    variable records  [file join $::root build yield records.txt]
    variable document [file join $::root doc yield.rst]
    variable chart    [file join $::root doc gap_spread.png]

    # Rows held by the run: label, figure, sense, limit, unit
    variable rows {
        {{Rejection at fs}        rejection_fs250_db      min   18  dB}
        {{Gap spread}             gap_spread_ps           max   22  ps}
        {{Worst line, k up to 9}  leakage_low_fs250_dbm   max  -57  dBm}
        {{Worst line, k from 10}  leakage_high_fs250_dbm  max  -47  dBm}
    }

    # Bins of the gap spread chart, in ps
    variable bin_ps 2.0
}

# Every figure a sample must carry, seed and code first
proc yield::figure_names {} {
    list seed code {*}[trim::figure_names yield]
}

#-------------------------------------------------------------------------------
# Sample folders
#-------------------------------------------------------------------------------

# Lines of "name = value", each name once. Values stay as printed.
proc yield::parse_figures {path} {
    if {![file exists $path]} {
        error "yield: $path is missing"
    }
    set figures [dict create]
    set number 0
    foreach line [split [bench::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "yield: unparsed line $number of $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "yield: $name is given twice in $path"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "yield: $path holds no figures"
    }
    return $figures
}

# The last line of a log that says something, to give as a reason
proc yield::last_words {path} {
    if {![file exists $path]} {
        return "no [file tail $path]"
    }
    set lines [lsearch -all -inline -not [split [bench::read_file $path] \n] {}]
    if {[llength $lines] == 0} {
        return "[file tail $path] is empty"
    }
    string range [string trim [lindex $lines end]] 0 300
}

# Why a voided run failed, from the trim log
proc yield::void_reason {folder} {
    set path [file join $folder trim.log]
    if {[file exists $path]} {
        foreach line [split [bench::read_file $path] \n] {
            if {[string match "run void: *" $line]} {
                return [string range $line 0 300]
            }
        }
    }
    return "run void, with no reason in trim.log"
}

# One sample's record: seed, status (ok or failed), reason and figures. A
# sample that cannot be read is a failed record, never an error.
proc yield::read_sample {folder seed} {
    set record [dict create seed $seed status failed reason {} figures {}]
    if {![file isdirectory $folder]} {
        dict set record reason "no run folder [file tail $folder]"
        return $record
    }
    set path [file join $folder figures.txt]
    if {![file exists $path]} {
        dict set record reason "no figures: [last_words [file join $folder command.log]]"
        return $record
    }
    if {[catch {parse_figures $path} figures]} {
        dict set record reason $figures
        return $record
    }
    foreach name [figure_names] {
        if {![dict exists $figures $name]} {
            dict set record reason "no figure $name in figures.txt"
            return $record
        }
    }
    if {[dict get $figures seed] ne $seed} {
        dict set record reason "figures.txt is of seed [dict get $figures seed], not $seed"
        return $record
    }
    set kept [dict create]
    foreach name [lrange [figure_names] 1 end] {
        set value [dict get $figures $name]
        if {$value eq "failed"} {
            dict set record reason [void_reason $folder]
            return $record
        }
        if {![string is double -strict $value]} {
            dict set record reason "figure $name is '$value', not a number"
            return $record
        }
        dict set kept $name $value
    }
    dict set record status ok
    dict set record figures $kept
    return $record
}

#-------------------------------------------------------------------------------
# Records
#-------------------------------------------------------------------------------

# One run line and one sample line each, every line after its keyword a dict
proc yield::write_records {path run samples} {
    set lines [list \
        "# records.txt  Written by scripts/yield.tcl from [dict get $run folder]; not edited by hand" \
        [list run {*}$run]]
    foreach sample $samples {
        lappend lines [list sample seed [dict get $sample seed] status [dict get $sample status] \
            reason [dict get $sample reason] {*}[dict get $sample figures]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc yield::read_records {path} {
    if {![file exists $path]} {
        error "yield: $path is missing"
    }
    set run {}
    set samples {}
    set seeds {}
    set number 0
    foreach line [split [bench::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} size] || $size % 2 != 1} {
            error "yield: unparsed line $number of $path"
        }
        set fields [lrange $line 1 end]
        switch -- [lindex $line 0] {
            run {
                if {$run ne {}} {
                    error "yield: $path has a second run line at line $number"
                }
                foreach key {commit date command samples code wall_s cpu_s signoff_exit folder} {
                    if {![dict exists $fields $key]} {
                        error "yield: the run line of $path has no $key"
                    }
                }
                set run $fields
            }
            sample {
                lappend samples [check_sample $fields $number]
                set seed [dict get $fields seed]
                if {$seed in $seeds} {
                    error "yield: seed $seed is recorded twice in $path"
                }
                lappend seeds $seed
            }
            default {
                error "yield: unparsed line $number of $path"
            }
        }
    }
    if {$run eq {}} {
        error "yield: $path has no run line"
    }
    if {[llength $samples] != [dict get $run samples]} {
        error "yield: $path holds [llength $samples] samples, not the [dict get $run samples] run"
    }
    list $run $samples
}

# A sample line as a record, or an error naming its line
proc yield::check_sample {fields number} {
    foreach key {seed status reason} {
        if {![dict exists $fields $key]} {
            error "yield: the sample at line $number has no $key"
        }
    }
    set seed [dict get $fields seed]
    if {![string is integer -strict $seed]} {
        error "yield: the sample at line $number has seed '$seed'"
    }
    set figures [dict remove $fields seed status reason]
    switch -- [dict get $fields status] {
        ok {
            foreach name [lrange [figure_names] 1 end] {
                if {![dict exists $figures $name]
                        || ![string is double -strict [dict get $figures $name]]} {
                    error "yield: sample $seed at line $number has no number for $name"
                }
            }
        }
        failed {
            if {[dict get $fields reason] eq ""} {
                error "yield: failed sample $seed at line $number gives no reason"
            }
        }
        default {
            error "yield: sample $seed at line $number has status '[dict get $fields status]'"
        }
    }
    dict create seed $seed status [dict get $fields status] reason [dict get $fields reason] \
        figures $figures
}

#-------------------------------------------------------------------------------
# Statistics
#-------------------------------------------------------------------------------

# Mean, sample sigma, min and max of at least two numbers
proc yield::statistics {values} {
    if {[llength $values] < 2} {
        error "yield: [llength $values] values give no sigma"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "yield: '$value' is no number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($sum / ($count - 1))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]
}

proc yield::with_status {samples status} {
    set chosen {}
    foreach sample $samples {
        if {[dict get $sample status] eq $status} {
            lappend chosen $sample
        }
    }
    return $chosen
}

proc yield::read_ok {samples} {
    with_status $samples ok
}

# Values of one figure over the samples that were read
proc yield::values {samples name} {
    lmap sample [read_ok $samples] {dict get $sample figures $name}
}

# Seed and value of the worst sample that was read, the first of equals
proc yield::worst_sample {samples name sense} {
    if {$sense ni {min max}} {
        error "yield: sense must be min or max, not '$sense'"
    }
    set worst {}
    foreach sample [read_ok $samples] {
        set value [dict get $sample figures $name]
        if {$worst eq {} || ($sense eq "min" && $value < [dict get $worst value])
                || ($sense eq "max" && $value > [dict get $worst value])} {
            set worst [dict create seed [dict get $sample seed] value $value]
        }
    }
    if {$worst eq {}} {
        error "yield: no sample was read, so none is worst in $name"
    }
    return $worst
}

# Samples read that miss a limit, and samples that failed, which miss every row
proc yield::misses {samples name sense limit} {
    set missed 0
    foreach value [values $samples $name] {
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            incr missed
        }
    }
    set failed [expr {[llength $samples] - [llength [read_ok $samples]]}]
    dict create missed $missed failed $failed total [expr {$missed + $failed}]
}

# One handover gap over every gap of the samples read, with its sigma about
# each sample's own mean
proc yield::gap_statistics {samples} {
    set names [trim::handover_names]
    set all {}
    set squares 0.0
    set freedom 0
    foreach sample [read_ok $samples] {
        set gaps [lmap name $names {dict get $sample figures $name}]
        set own [statistics $gaps]
        foreach gap $gaps {
            set squares [expr {$squares + ($gap - [dict get $own mean]) ** 2}]
        }
        incr freedom [expr {[llength $gaps] - 1}]
        lappend all {*}$gaps
    }
    set total [statistics $all]
    dict create count [dict get $total count] mean [dict get $total mean] \
        sigma [dict get $total sigma] within [expr {sqrt($squares / $freedom)}]
}

# Counts in bins of width from low, every value inside
proc yield::histogram {values low width bins} {
    if {$width <= 0 || $bins < 1} {
        error "yield: no bins"
    }
    set counts [lrepeat $bins 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "yield: '$value' is no number"
        }
        set bin [expr {int(floor(($value - $low) / $width))}]
        if {$bin < 0 || $bin >= $bins} {
            error "yield: $value lies outside the bins from $low"
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

#-------------------------------------------------------------------------------
# Chart
#-------------------------------------------------------------------------------

# Histogram outline of the gap spread with the limit
proc yield::draw_chart {png samples code} {
    variable bin_ps
    variable rows
    set limit [lindex [lsearch -inline -index 1 $rows gap_spread_ps] 3]
    set values [values $samples gap_spread_ps]
    if {[llength $values] == 0} {
        error "yield: no gap spread to draw"
    }
    set bins [expr {int(max(floor([tcl::mathfunc::max {*}$values] / $bin_ps) + 1,
                            ceil(($limit + $bin_ps) / $bin_ps)))}]
    set high [expr {$bins * $bin_ps}]
    set counts [histogram $values 0.0 $bin_ps $bins]

    set points [list 0.0 0]
    for {set bin 0} {$bin < $bins} {incr bin} {
        set count [lindex $counts $bin]
        lappend points [expr {$bin * $bin_ps}] $count [expr {($bin + 1) * $bin_ps}] $count
    }
    lappend points $high 0
    set top [expr {max(2, [tcl::mathfunc::max {*}$counts] + 1)}]
    set step [expr {max(1, int(ceil($top / 8.0)))}]
    set top [expr {$step * int(ceil($top / double($step)))}]

    plot::chart $png [dict create title "Gap spread at tt, code $code, fs = 250 MHz, [llength $values] samples (extracted core)" \
        xlabel {Spread of the eight handover gaps (ps)} ylabel {Samples} \
        x [list 0 $high [expr {$high > 40 ? 4 : 2}]] y [list 0 $top $step] legend top_right] \
        [list [dict create label samples points $points style line] \
              [dict create label "limit, $limit ps" points [list $limit 0 $limit $top] style line \
                  colour [lindex $plot::colours 1]]]
}

#-------------------------------------------------------------------------------
# Document
#-------------------------------------------------------------------------------

# A simple reStructuredText table
proc yield::table {headings lines} {
    set widths [lmap heading $headings {string length $heading}]
    foreach line $lines {
        set column 0
        foreach cell $line {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text [list $rule [format_row $headings $widths] $rule]
    foreach line $lines {
        lappend text [format_row $line $widths]
    }
    lappend text $rule
    join $text \n
}

proc yield::format_row {cells widths} {
    string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]
}

proc yield::limit_text {sense limit unit} {
    expr {$sense eq "min" ? "at least $limit $unit" : "at most $limit $unit"}
}

proc yield::fixed {value digits} {
    format %.${digits}f $value
}

proc yield::render {run samples png} {
    variable rows
    set count [llength $samples]
    set read [llength [read_ok $samples]]
    set failed [with_status $samples failed]
    set code [dict get $run code]
    set seeds [lmap sample $samples {dict get $sample seed}]

    set text {}
    lappend text ".." \
        "   yield.rst  Written by scripts/yield.tcl from build/yield/records.txt; not edited by hand" "" \
        "=========================" "Dantrap mismatch yield" "=========================" ""

    # Run
    lappend text "1. Run" "======" ""
    lappend text [wrap "The whole circuit was simulated in $count fixed-seed mismatch samples at tt\
        (1.2 V, 27 C), with the core from Magic's extraction of its layout and every other block\
        from its schematic. Each sample holds trim code $code and fs = 250 MHz. It is run once as\
        the notch pair (a -20 dBm tone at fs at 0 and 180 degrees beside a -20 dBm tone at 1.5 fs)\
        and once with no tone, which gives the clock lines at the antenna port. fs = 250 MHz alone\
        is used because it is the fs at which the handover gaps and the leakage lines bind.\
        No trim search is run. [code_sentence $code] The other corners, fs = 100 MHz, the offset\
        tone and the blocker were not run."] ""
    lappend text [wrap "The samples carry the seeds [seed_range $seeds], which signoff gives them\
        through SIGNOFF_SEED and the .option seed line of each sample's header. Sign-off's five\
        mismatch samples carry seeds 1 to 5 as well, so at the same commit they are the same\
        parts as the samples of those seeds here. The run that\
        made every figure of this document is listed in the table below. signoff sim exits with status 1\
        when a row is missed in any sample, so its status is recorded and not acted on. A\
        sample counts as failed only when its own run failed or could not be read."] ""
    lappend text [table {Item Value} [list \
        [list Commit [commit_text [dict get $run commit]]] \
        [list Date [dict get $run date]] \
        [list Command "``[dict get $run command]``"] \
        [list Samples "$count ($read read, [llength $failed] failed)"] \
        [list {Wall time} "[fixed [expr {[dict get $run wall_s] / 60.0}] 1] min"] \
        [list {CPU time} "[fixed [expr {[dict get $run cpu_s] / 60.0}] 1] min\
            ([fixed [expr {[dict get $run cpu_s] / 60.0 / $count}] 1] min a sample)"] \
        [list {signoff exit status} [dict get $run signoff_exit]]]] ""

    # Distributions
    lappend text "2. Distributions" "================" ""
    lappend text [wrap "The distribution of each figure over the samples that were read is listed\
        in the table below. Sigma is the sample standard deviation, and the worst sample is named\
        by its seed. The clock lines are read up to 6 GHz, and the worst line of each band is the\
        one of least margin."] ""
    set lines {}
    foreach row $rows {
        lassign $row label name sense limit unit
        if {[catch {statistics [values $samples $name]} stats]} {
            lappend lines [list $label "fewer than two samples read" -- -- -- -- $unit]
            continue
        }
        set worst [worst_sample $samples $name $sense]
        set where "seed [dict get $worst seed]"
        if {[string match leakage_* $name]} {
            set line_name [string map {_dbm _line} $name]
            set k [dict get [sample_of $samples [dict get $worst seed]] figures $line_name]
            set where "seed [dict get $worst seed], k = [expr {int($k)}]"
        }
        lappend lines [list $label [fixed [dict get $stats mean] 2] [fixed [dict get $stats sigma] 2] \
            [fixed [dict get $stats min] 2] [fixed [dict get $stats max] 2] $where $unit]
    }
    lappend text [table {Figure Mean Sigma Min Max Worst Unit} $lines] ""

    # Misses
    lappend text "3. Samples that miss" "====================" ""
    lappend text [wrap "The samples that miss each row are counted in the table below. A sample\
        that failed or could not be read counts as a miss of every row. The rejection row is the\
        specification's limit, the gap spread row is the design's mismatch budget, and the\
        leakage rows are the emission limits that sign-off holds."] ""
    set lines {}
    foreach row $rows {
        lassign $row label name sense limit unit
        set miss [misses $samples $name $sense $limit]
        lappend lines [list $label [limit_text $sense $limit $unit] [dict get $miss missed] \
            [dict get $miss failed] "[dict get $miss total] of $count"]
    }
    lappend text [table {Row Limit {Missed by figure} Failed {Misses}} $lines] ""

    # One gap
    lappend text "4. Handover gap" "===============" ""
    if {[catch {gap_statistics $samples} gaps]} {
        lappend text [wrap "The handover gap statistics were not computed: $gaps."] ""
    } else {
        lappend text [wrap "The mean and sigma of one handover gap over the\
            [dict get $gaps count] gaps of the samples read are listed in the table below. The\
            sigma about each sample's own mean leaves out what moves all eight gaps of a sample\
            together. That common part adds no spread, but every sample keeps code 0, so it stays\
            in the mean gap, which the clock lines at 8 fs and its multiples follow."] ""
        lappend text [table {Figure Value Unit} [list \
            [list {Mean gap} [fixed [dict get $gaps mean] 2] ps] \
            [list {Sigma over every gap} [fixed [dict get $gaps sigma] 2] ps] \
            [list {Sigma about each sample's mean} [fixed [dict get $gaps within] 2] ps]]] ""
    }
    lappend text [wrap "The gap spread of every sample read is drawn as a histogram below, in\
        bins of [fixed $yield::bin_ps 0] ps, with its limit."] ""
    lappend text ".. image:: [file tail $png]" "   :alt: Histogram of the gap spread" ""

    # Failures
    lappend text "5. Failed samples" "=================" ""
    if {[llength $failed] == 0} {
        lappend text "Every sample was read." ""
    } else {
        lappend text [wrap "The samples that failed or could not be read are listed in the table\
            below with their reason."] ""
        lappend text [table {Seed Reason} [lmap sample $failed {
            list [dict get $sample seed] [dict get $sample reason]}]] ""
    }

    # Every sample
    lappend text "6. Samples" "==========" ""
    lappend text [wrap "The figures of every sample that was read are listed in the table below.\
        Rejection is at fs, loss and S11 at 1.5 fs, and k is the line of each band's worst\
        clock line."] ""
    set lines {}
    foreach sample [read_ok $samples] {
        set figures [dict get $sample figures]
        lappend lines [list [dict get $sample seed] \
            [fixed [dict get $figures rejection_fs250_db] 2] [fixed [dict get $figures loss_fs250_db] 2] \
            [fixed [dict get $figures s11_fs250_db] 2] [fixed [dict get $figures supply_power_mw] 2] \
            [fixed [dict get $figures gap_min_ps] 1] [fixed [dict get $figures gap_spread_ps] 1] \
            [fixed [dict get $figures leakage_low_fs250_dbm] 1] [expr {int([dict get $figures leakage_low_fs250_line])}] \
            [fixed [dict get $figures leakage_high_fs250_dbm] 1] [expr {int([dict get $figures leakage_high_fs250_line])}]]
    }
    lappend text [table {Seed {Rej., dB} {Loss, dB} {S11, dB} {Power, mW} {Gap min, ps}
        {Spread, ps} {Low line, dBm} k {High line, dBm} k} $lines]
    join $text \n
}

proc yield::commit_text {commit} {
    if {[string match *-dirty $commit]} {
        return "[string range $commit 0 end-6], with changes not committed"
    }
    return $commit
}

proc yield::code_sentence {code} {
    if {$code == 0} {
        return "Code 0 is the code that the production trim keeps at tt and in all five\
            mismatch samples of the CI run of commit 85c8c26."
    }
    return "Code $code is not the code 0 that the production trim keeps at tt in the CI run of\
        commit 85c8c26."
}

proc yield::sample_of {samples seed} {
    foreach sample $samples {
        if {[dict get $sample seed] == $seed} {
            return $sample
        }
    }
    error "yield: no sample of seed $seed"
}

proc yield::seed_range {seeds} {
    set sorted [lsort -integer $seeds]
    set first [lindex $sorted 0]
    set last [lindex $sorted end]
    if {$last - $first + 1 == [llength $sorted]} {
        return "$first to $last"
    }
    join $sorted ", "
}

# Paragraph filled to 76 columns
proc yield::wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne {}} {
        lappend lines $line
    }
    join $lines \n
}

#-------------------------------------------------------------------------------
# Run
#-------------------------------------------------------------------------------

proc yield::commit {} {
    if {[catch {exec git -C $::root describe --always --dirty --abbrev=7} commit]} {
        error "yield: no commit: $commit"
    }
    return $commit
}

# signoff sim under /usr/bin/time, whose exit status is kept and not acted on:
# a sample that fails is read as failed from its folder
proc yield::simulate {samples jobs code} {
    variable config
    variable folder
    cd $::root
    set out [file join $folder sim]
    set log [file join $folder sim.log]
    set times [file join $folder time.txt]
    file mkdir $folder
    file delete $times
    set command [list signoff sim $config yield --samples $samples -j $jobs --out $out \
        -D yield_code=$code]

    # One ngspice at a time in each sample, whatever the caller's setting
    unset -nocomplain ::env(DANTRAP_JOBS)
    set status 0
    if {[catch {exec /usr/bin/time -o $times -f "%e %U %S" {*}$command >$log 2>@1} message options]} {
        set code_list [dict get $options -errorcode]
        if {[lindex $code_list 0] ne "CHILDSTATUS"} {
            error "yield: signoff sim could not start: $message"
        }
        set status [lindex $code_list 2]
    }
    if {![file exists $times]} {
        error "yield: /usr/bin/time wrote no times"
    }
    set fields [lindex [split [string trim [bench::read_file $times]] \n] end]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        error "yield: unparsed times: $fields"
    }
    lassign $fields wall user system
    dict create command [join $command] wall_s $wall cpu_s [expr {$user + $system}] \
        signoff_exit $status folder $out
}

proc yield::run {samples jobs code} {
    variable records
    foreach {name value least} [list samples $samples 2 jobs $jobs 1] {
        if {![string is integer -strict $value] || $value < $least} {
            error "yield: $name must be a whole number of at least $least, not '$value'"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "yield: the code must be 0 to 15, not '$code'"
    }
    set commit [commit]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set run [simulate $samples $jobs $code]
    set run [dict merge [dict create commit $commit date $date samples $samples code $code] $run]

    set base [file join $::root [dict get $run folder] spec yield]
    set read {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend read [read_sample [file join $base tt_sample_$seed] $seed]
    }
    write_records $records $run $read
    report
}

# The document and chart from the records. Exits non-zero once both are
# written if any sample failed.
proc yield::report {} {
    variable records
    variable document
    variable chart
    lassign [read_records $records] run samples
    set failed [with_status $samples failed]
    if {[llength [read_ok $samples]] > 0} {
        draw_chart $chart $samples [dict get $run code]
    } else {
        file delete $chart
    }
    set channel [open $document w]
    puts $channel [render $run $samples $chart]
    close $channel
    puts "yield: [llength $samples] samples, [llength $failed] failed; $document"
    if {[llength $failed] > 0} {
        foreach sample $failed {
            puts stderr "yield: seed [dict get $sample seed] failed: [dict get $sample reason]"
        }
        return -code error "yield: [llength $failed] of [llength $samples] samples failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action [lindex $argv 0]
    if {$action eq "run" && [llength $argv] == 4} {
        set status [catch {yield::run {*}[lrange $argv 1 end]} message]
    } elseif {$action eq "report" && [llength $argv] == 1} {
        set status [catch {yield::report} message]
    } else {
        puts stderr "usage: tclsh scripts/yield.tcl run SAMPLES JOBS CODE | report"
        exit 2
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
