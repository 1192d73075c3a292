#-------------------------------------------------------------------------------
# test_yield.tcl  Records and statistics of the mismatch yield run
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts yield.tcl]

set cases [file join [file dirname [info script]] cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_yield_[pid]]
file mkdir $work

proc case {name} {
    global cases
    file join $cases $name
}

# A sample folder holding the given case files under their run names
proc folder {name args} {
    global work
    set path [file join $work $name]
    file delete -force $path
    file mkdir $path
    foreach {source target} $args {
        file copy [case $source] [file join $path $target]
    }
    return $path
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Records with the given seeds and values of one figure
proc samples_of {name pairs} {
    lmap {seed value} $pairs {
        dict create seed $seed status ok reason {} figures [dict create $name $value]
    }
}

proc rounded {stats} {
    dict map {key value} $stats {format %.4f $value}
}

#-------------------------------------------------------------------------------
# Statistics
#-------------------------------------------------------------------------------

test statistics-known {mean, sample sigma, min and max} -body {
    rounded [yield::statistics {4 1 3 2}]
} -result {count 4.0000 mean 2.5000 sigma 1.2910 min 1.0000 max 4.0000}

test statistics-negative {negative values keep their sign} -body {
    rounded [yield::statistics {-58 -50}]
} -result {count 2.0000 mean -54.0000 sigma 5.6569 min -58.0000 max -50.0000}

test statistics-one {one value gives no sigma} -body {
    yield::statistics {3.0}
} -returnCodes error -result {yield: 1 values give no sigma}

test statistics-garbled {a value that is no number fails} -body {
    yield::statistics {1.0 2.x}
} -returnCodes error -result {yield: '2.x' is no number}

test worst-min {the lowest rejection is worst, in either order} -body {
    list [yield::worst_sample [samples_of rejection_fs250_db {1 21.0 2 17.5}] rejection_fs250_db min] \
         [yield::worst_sample [samples_of rejection_fs250_db {1 17.5 2 21.0}] rejection_fs250_db min]
} -result {{seed 2 value 17.5} {seed 1 value 17.5}}

test worst-max {the widest spread is worst, in either order} -body {
    list [yield::worst_sample [samples_of gap_spread_ps {4 12.0 5 25.0}] gap_spread_ps max] \
         [yield::worst_sample [samples_of gap_spread_ps {4 25.0 5 12.0}] gap_spread_ps max]
} -result {{seed 5 value 25.0} {seed 4 value 25.0}}

test worst-skips-failed {a failed sample is never the worst figure} -body {
    set samples [samples_of gap_spread_ps {1 9.0}]
    lappend samples [dict create seed 2 status failed reason void figures {}]
    yield::worst_sample $samples gap_spread_ps max
} -result {seed 1 value 9.0}

test worst-none {no sample read gives no worst} -body {
    yield::worst_sample [list [dict create seed 2 status failed reason void figures {}]] gap_spread_ps max
} -returnCodes error -match glob -result {yield: no sample was read*}

test misses-min {a lower limit counts values under it, and failed samples} -body {
    set samples [samples_of rejection_fs250_db {1 17.9 2 18.0 3 25.0}]
    lappend samples [dict create seed 4 status failed reason void figures {}]
    yield::misses $samples rejection_fs250_db min 18
} -result {missed 1 failed 1 total 2}

test misses-max {an upper limit counts values over it} -body {
    yield::misses [samples_of leakage_low_fs250_dbm {1 -56.5 2 -57.0 3 -60.0 4 -50.0}] \
        leakage_low_fs250_dbm max -57
} -result {missed 2 failed 0 total 2}

test gaps-known {one gap over every gap and about each sample's mean} -body {
    set samples {}
    foreach {seed low high} {1 10.0 12.0 2 20.0 22.0} {
        set figures {}
        foreach name [trim::handover_names] value [list $low $high $low $high $low $high $low $high] {
            dict set figures $name $value
        }
        lappend samples [dict create seed $seed status ok reason {} figures $figures]
    }
    rounded [yield::gap_statistics $samples]
} -result {count 16.0000 mean 16.0000 sigma 5.2662 within 1.0690}

test histogram-known {values fall in their bins, an edge in the upper one} -body {
    yield::histogram {0.5 1.9 2.0 3.9 5.99} 0.0 2.0 3
} -result {2 2 1}

test histogram-outside {a value outside the bins fails} -body {
    yield::histogram {0.5 6.0} 0.0 2.0 3
} -returnCodes error -result {yield: 6.0 lies outside the bins from 0.0}

test histogram-garbled {a value that is no number fails} -body {
    yield::histogram {0.5 nan?} 0.0 2.0 3
} -returnCodes error -result {yield: 'nan?' is no number}

test chart-edge {a spread on a bin edge past the limit is drawn} -body {
    set png [file join $work spread.png]
    yield::draw_chart $png [samples_of gap_spread_ps {1 24.0 2 9.5}] 0
    expr {[file size $png] > 1000}
} -result 1

test chart-none {no sample read gives no chart} -body {
    yield::draw_chart [file join $work none.png] {} 0
} -returnCodes error -result {yield: no gap spread to draw}

#-------------------------------------------------------------------------------
# Sample folders
#-------------------------------------------------------------------------------

test figures-good {every line gives its figure} -body {
    set figures [yield::parse_figures [case yield_figures_good.txt]]
    list [dict size $figures] [dict get $figures seed] [dict get $figures gap_spread_ps]
} -result {23 1 8.70}

test figures-garbled {a line without its equals sign fails} -body {
    yield::parse_figures [case yield_figures_garbled.txt]
} -returnCodes error -match glob -result {yield: unparsed line 17 of *: gap_spread_ps 8.70}

test figures-missing {a missing file fails} -body {
    yield::parse_figures [case yield_figures_absent.txt]
} -returnCodes error -match glob -result {yield: *yield_figures_absent.txt is missing}

test figures-twice {a figure given twice fails} -body {
    set path [file join $work twice.txt]
    write_text $path "seed = 1\nseed = 2"
    yield::parse_figures $path
} -returnCodes error -match glob -result {yield: seed is given twice in *}

test sample-good {a sample with every figure is read} -body {
    set record [yield::read_sample [folder tt_sample_1 yield_figures_good.txt figures.txt] 1]
    list [dict get $record status] [dict get $record figures rejection_fs250_db] \
        [dict get $record figures leakage_high_fs250_line]
} -result {ok 23.412 16}

test sample-no-folder {a sample with no folder is a failed record} -body {
    yield::read_sample [file join $work tt_sample_9] 9
} -result {seed 9 status failed reason {no run folder tt_sample_9} figures {}}

test sample-crashed {a sample with no figures gives the last line of its log} -body {
    set path [folder tt_sample_3]
    write_text [file join $path command.log] "corner tt, seed 3\ntrim: run trim_step_fs250_code00: ngspice failed\n"
    dict get [yield::read_sample $path 3] reason
} -result {no figures: trim: run trim_step_fs250_code00: ngspice failed}

test sample-void {a voided sample gives the reason from its trim log} -body {
    set path [folder tt_sample_2 yield_figures_void.txt figures.txt]
    write_text [file join $path trim.log] "corner tt, seed 2\nrun void: bench: the phases are not one-hot"
    list [dict get [yield::read_sample $path 2] status] [dict get [yield::read_sample $path 2] reason]
} -result {failed {run void: bench: the phases are not one-hot}}

test sample-garbled {a garbled figures file is a failed record} -body {
    dict get [yield::read_sample [folder tt_sample_1 yield_figures_garbled.txt figures.txt] 1] reason
} -match glob -result {yield: unparsed line 17 of *}

test sample-nan {a figure that is no number is a failed record} -body {
    dict get [yield::read_sample [folder tt_sample_1 yield_figures_nan.txt figures.txt] 1] reason
} -result {figure leakage_low_fs250_dbm is '-58.1.2', not a number}

test sample-wrong-seed {figures of another seed are a failed record} -body {
    dict get [yield::read_sample [folder tt_sample_4 yield_figures_good.txt figures.txt] 4] reason
} -result {figures.txt is of seed 1, not 4}

test sample-short {a figure left out is a failed record} -body {
    set path [folder tt_sample_1]
    set text [bench::read_file [case yield_figures_good.txt]]
    write_text [file join $path figures.txt] [regsub -line {^gap_45_ps = .*\n} $text {}]
    dict get [yield::read_sample $path 1] reason
} -result {no figure gap_45_ps in figures.txt}

#-------------------------------------------------------------------------------
# Records
#-------------------------------------------------------------------------------

test records-good {the run line and every sample are read} -body {
    lassign [yield::read_records [case yield_records_good.txt]] run samples
    list [dict get $run commit] [dict get $run cpu_s] [lmap sample $samples {dict get $sample status}] \
        [dict get [lindex $samples 2] figures gap_spread_ps]
} -result {85c8c26 1200.0 {ok failed ok} 23.10}

test records-round-trip {written records read back the same} -body {
    lassign [yield::read_records [case yield_records_good.txt]] run samples
    set path [file join $work records.txt]
    yield::write_records $path $run $samples
    lassign [yield::read_records $path] again_run again_samples
    list [expr {$again_run eq $run}] [expr {$again_samples eq $samples}]
} -result {1 1}

test records-dropped {a sample left out of the records fails} -body {
    yield::read_records [case yield_records_dropped.txt]
} -returnCodes error -match glob -result {yield: * holds 2 samples, not the 3 run}

test records-garbled {a figure that is no number fails} -body {
    yield::read_records [case yield_records_garbled.txt]
} -returnCodes error -result {yield: sample 3 at line 5 has no number for rejection_fs250_db}

test records-unparsed {a line that is no record fails} -body {
    yield::read_records [case yield_records_unparsed.txt]
} -returnCodes error -match glob -result {yield: unparsed line 6 of *}

test records-no-reason {a failed sample without its reason fails} -body {
    yield::read_records [case yield_records_no_reason.txt]
} -returnCodes error -result {yield: failed sample 2 at line 4 gives no reason}

test records-missing {missing records fail} -body {
    yield::read_records [case yield_records_absent.txt]
} -returnCodes error -match glob -result {yield: *yield_records_absent.txt is missing}

test render-counts {the document counts the misses of every row} -body {
    lassign [yield::read_records [case yield_records_good.txt]] run samples
    set text [yield::render $run $samples gap_spread.png]
    lmap label {{Rejection at fs} {Gap spread} {Worst line, k up to 9} {Worst line, k from 10}} {
        regexp -line -inline "^$label  +at \\S+ \\S+ \\S+ +(\\d+) +(\\d+) +(\\d+ of \\d+)\$" $text
    }
} -match glob -result {{* 1 1 {2 of 3}} {* 1 1 {2 of 3}} {* 1 1 {2 of 3}} {* 0 1 {1 of 3}}}

test render-worst {the worst leakage line names its seed and k} -body {
    lassign [yield::read_records [case yield_records_good.txt]] run samples
    regexp -line -inline {^Worst line, k up to 9 .*$} [yield::render $run $samples gap_spread.png]
} -match glob -result {*-56.00 *seed 3, k = 3*}

test run-samples {a run of fewer than two samples is refused before it starts} -body {
    yield::run 1 2 0
} -returnCodes error -result {yield: samples must be a whole number of at least 2, not '1'}

test run-code {a code outside 0 to 15 is refused before the run starts} -body {
    yield::run 50 8 x
} -returnCodes error -result {yield: the code must be 0 to 15, not 'x'}

#-------------------------------------------------------------------------------
# Seed of a sample
#-------------------------------------------------------------------------------

test seed-header {the seed agrees with the header's .option line} -body {
    set env(SIGNOFF_SEED) 3
    set env(SIGNOFF_HEADER) [case yield_header.spice]
    trim::sample_seed
} -result 3

test seed-disagrees {a seed the header does not carry fails} -body {
    set env(SIGNOFF_SEED) 4
    set env(SIGNOFF_HEADER) [case yield_header.spice]
    trim::sample_seed
} -returnCodes error -result {trim: the header's .option seed does not match SIGNOFF_SEED 4}

test seed-unset {a run with no seed fails} -body {
    unset -nocomplain env(SIGNOFF_SEED)
    trim::sample_seed
} -returnCodes error -result {trim: SIGNOFF_SEED is not set}

test handover-names {handovers run 0-1 to 7-0} -body {
    trim::handover_names
} -result {gap_01_ps gap_12_ps gap_23_ps gap_34_ps gap_45_ps gap_56_ps gap_67_ps gap_70_ps}

#-------------------------------------------------------------------------------
# Yield mode of the trim script, with its runs stubbed
#-------------------------------------------------------------------------------

# The mode with its decks and runs stubbed, and main_read and leakage_read
# replaced by the given bodies. Returns the lines of figures.txt and what went to standard output.
proc yield_mode {main_body leakage_body} {
    global env work cases
    set env(SIGNOFF_DIR) [file join $work mode]
    file delete -force $env(SIGNOFF_DIR)
    file mkdir $env(SIGNOFF_DIR)
    set env(SIGNOFF_SEED) 3
    set env(SIGNOFF_HEADER) [case yield_header.spice]
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_TEMP) 27
    proc ::trim::main_decks {requests} {list}
    proc ::trim::leakage_decks {conditions code} {list}
    proc ::trim::simulate {runs} {dict create}
    proc ::trim::main_read {requests folders} $main_body
    proc ::trim::leakage_read {conditions code folders} $leakage_body
    set trim::log {}
    set output [file join $work mode.out]
    set channel [open $output w]
    set saved [dup_stdout $channel]
    set status [catch {trim::yield_sample 0} message options]
    restore_stdout $saved
    close $channel
    list $status [bench::read_file [file join $env(SIGNOFF_DIR) figures.txt]] [bench::read_file $output]
}

# Standard output sent to a channel while the mode runs, and its step log
# dropped
proc dup_stdout {channel} {
    rename ::puts ::yield_test_puts
    proc ::puts {args} [string map [list CHANNEL $channel] {
        if {[llength $args] == 1} {
            ::yield_test_puts CHANNEL [lindex $args 0]
        } elseif {[lindex $args 0] ne "stderr"} {
            ::yield_test_puts {*}$args
        }
    }]
}

proc restore_stdout {saved} {
    rename ::puts {}
    rename ::yield_test_puts ::puts
}

set main_known {
    dict create trim_step_fs250_code00 [dict create rejection 23.4 loss 1.32 s11 -12.7 power_mw 3.16 \
        gaps {-16e-12 -3e-12 -5e-12 -14e-12 -11e-12 -2e-12 -7e-12 -23.5e-12}]
}
set leakage_known {
    dict create 250e6 [dict create \
        low  [dict create k 6 dbm -54.95 limit -57.0 margin -2.05] \
        high [dict create k 24 dbm -51.28 limit -47.0 margin 4.28]]
}

test mode-figures {the mode prints the gaps in ps and their spread} -body {
    lassign [yield_mode $main_known $leakage_known] status figures output
    list $status [regexp -line -inline {^gap_70_ps = .*$} $figures] \
        [regexp -line -inline {^gap_spread_ps = .*$} $figures] \
        [regexp -line -inline {^leakage_low_fs250_line = .*$} $figures] [expr {$figures eq $output}]
} -result {0 {{gap_70_ps = -23.50}} {{gap_spread_ps = 21.50}} {{leakage_low_fs250_line = 6}} 1}

test mode-seed-first {the seed and code lead the figures} -body {
    lrange [split [lindex [yield_mode $main_known $leakage_known] 1] \n] 0 1
} -result {{seed = 3} {code = 0}}

test mode-void {a voided run leaves every figure failed} -body {
    lassign [yield_mode {bench::void "the phases are not one-hot"} $leakage_known] status figures
    list $status [llength [regexp -all -line -inline {^\S+ = failed$} $figures]] \
        [llength [trim::figure_names yield]]
} -result {1 21 21}

test mode-bad-code {a code outside 0 to 15 fails} -body {
    trim::yield_sample 16
} -returnCodes error -result {trim: the code must be 0 to 15, not '16'}

file delete -force $work
cleanupTests
