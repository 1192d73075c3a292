#-------------------------------------------------------------------------------
# test_s21.tcl  Tone plan and readings of the S21 sweep
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts s21_sweep.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_s21_[pid]]
file mkdir $work
set fs 100e6
set pi [expr {acos(-1.0)}]

# Runs of the single-ended columns over 8 periods of fs. Each tone is
# {eighths s21_db degrees}; its source is 20 mV, and a whole multiple of fs
# is turned by 180 degrees in the second run. The output also carries clock
# lines at fs and 2 fs, the same in both runs.
proc synthetic {tones clock count} {
    global fs pi
    set runs {}
    for {set run 0} {$run < $count} {incr run} {
        set times {}
        set outs {}
        set sources {}
        for {set i 0} {$i <= 3200} {incr i} {
            set t [expr {$i * 8.0 / $fs / 3200}]
            set out [expr {$clock * (cos(2 * $pi * $fs * $t) + 0.5 * sin(4 * $pi * $fs * $t))}]
            set source 0.0
            foreach tone $tones {
                lassign $tone eighths db degrees
                set w [expr {2 * $pi * $eighths * $fs / 8}]
                set sign [expr {$run == 1 && $eighths % 8 == 0 ? -1.0 : 1.0}]
                set source [expr {$source + $sign * 0.02 * sin($w * $t)}]
                set out [expr {$out + $sign * 0.01 * pow(10, $db / 20.0) * sin($w * $t + $degrees * $pi / 180)}]
            }
            lappend times $t
            lappend outs $out
            lappend sources $source
        }
        lappend runs [dict create time $times v(rf_out) $outs src_all $sources]
    }
    return $runs
}

proc rounded {values} {
    set answer {}
    dict for {eighths value} $values {
        lappend answer $eighths [format %.2f $value]
    }
    return $answer
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A points file as the run writes it, with one macro's line changed
proc points_text {{replace {}}} {
    set lines {"# commit 1234567" "# corner tt" "# conditions 1.2 V, 27 C" "# views schematic"
               "# fs_mhz 100" "# code 8"}
    foreach macro {single diff} {
        foreach eighths [s21::points] {
            set value [expr {$macro eq "single" && $eighths % 8 == 0 ? -20.0 : -1.0}]
            lappend lines [format "%s %s %.3f" $macro [s21::ratio $eighths] $value]
        }
    }
    if {$replace ne {}} {
        lassign $replace from to
        set index [lsearch -exact $lines $from]
        set lines [lreplace $lines $index $index {*}$to]
    }
    join $lines \n
}

bench::use_macro single

#-------------------------------------------------------------------------------
# Readings
#-------------------------------------------------------------------------------

test s21-1 {a pair with known tone levels reads them, clock lines removed} -body {
    set tones {{8 -26.0 40} {12 -2.0 -30} {9 -6.5 100} {13 -1.0 0} {14 -12.0 170}}
    rounded [s21::tone_s21 [synthetic $tones 0.01 2] {8 12 9 13 14} $fs 0.0 [expr {8.0 / $fs}]]
} -result {8 -26.00 12 -2.00 9 -6.50 13 -1.00 14 -12.00}

test s21-2 {one run with known tone levels reads them} -body {
    set tones {{17 -3.0 20} {18 -0.5 -60} {19 -15.0 90}}
    rounded [s21::tone_s21 [synthetic $tones 0.01 1] {19 17 18} $fs 0.0 [expr {8.0 / $fs}]]
} -result {19 -15.00 17 -3.00 18 -0.50}

test s21-3 {a tone at fs in one run fails, since the clock lines share its bin} -body {
    s21::tone_s21 [synthetic {{8 -26.0 0}} 0.01 1] {8} $fs 0.0 [expr {8.0 / $fs}]
} -returnCodes error -match glob -result {*1.000 fs needs a pair of runs}

#-------------------------------------------------------------------------------
# Tones that share a run
#-------------------------------------------------------------------------------

test s21-4 {mirror fractions collide} -body {
    s21::check_run {9 15}
} -returnCodes error -match glob -result {*1.125 fs and 1.875 fs fall on each other's images}

test s21-5 {one fraction twice collides} -body {
    s21::check_run {12 4}
} -returnCodes error -match glob -result {*1.500 fs and 0.500 fs fall on each other's images}

test s21-6 {two whole multiples of fs collide} -body {
    s21::check_run {16 8}
} -returnCodes error -match glob -result {*2.000 fs and 1.000 fs*}

test s21-7 {five slots share a run} -body {
    s21::check_run {8 9 10 11 12}
} -result {8 9 10 11 12}

test s21-8 {the plan takes every point once in five runs, three of them pairs} -body {
    set runs [s21::plan [s21::points]]
    foreach tones $runs {
        s21::check_run $tones
    }
    list [llength $runs] [lsort -integer [concat {*}$runs]] \
        [lmap tones $runs {s21::is_pair $tones}]
} -result [list 5 [s21::points] {1 1 1 0 0}]

test s21-9 {the whole multiple of fs goes on the turned source} -body {
    set values [s21::run_values single {12 9 16 10 11} -30]
    list [dict get $values pair] [dict get $values tone_freq] [dict get $values extra3_freq] \
        [dict get $values extra3_on]
} -result {1 {{16*fs/8}} {{11*fs/8}} 1}

test s21-10 {a run with no whole multiple is no pair, and spare extra sources are off} -body {
    set values [s21::run_values diff {17 18 19} -30]
    list [dict get $values pair] [dict get $values second_freq] [dict get $values extra1_on] \
        [dict get $values extra2_on]
} -result {0 {{19*fs/8}} 0 0}

test s21-11 {more tones than sources fail} -setup {
    set kept $s21::macros
    dict set s21::macros diff extra {extra1}
} -body {
    s21::run_values diff {8 9 10 11 12} -30
} -cleanup {
    set s21::macros $kept
} -returnCodes error -result {s21: 5 tones for the 4 sources of the diff deck}

test s21-12 {a fixture source left without a tone fails} -body {
    s21::run_values diff {9 10} -30
} -returnCodes error -match glob -result {*cannot be*switched off*}

#-------------------------------------------------------------------------------
# Missing and garbled input
#-------------------------------------------------------------------------------

test s21-13 {a run folder without its log fails} -body {
    file mkdir [file join $work empty]
    s21::read_run [file join $work empty] {17 18 19} 1.2
} -returnCodes error -match glob -result {*no simulator log*}

test s21-14 {a pair without its second waveform fails} -body {
    set folder [file join $work half]
    file mkdir $folder
    write_file [file join $folder run.log] "No. of Data Rows : 10\n"
    write_file [file join $folder phase0.dat] "time v(rf_out) src_all\n0 0 0\n1 0 0\n2 0 0\n"
    s21::read_run $folder {8 12} 1.2
} -returnCodes error -match glob -result {*no waveform file*phase180.dat}

test s21-15 {a missing points file fails} -body {
    s21::read_points [file join $work none.txt]
} -returnCodes error -match glob -result {s21: no points file*}

test s21-16 {a garbled point fails} -body {
    write_file [file join $work garbled.txt] [points_text {{diff 1.500 -1.000} {{diff 1.500 -1.0x}}}]
    s21::read_points [file join $work garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test s21-17 {a missing point fails} -body {
    write_file [file join $work short.txt] [points_text {{single 2.125 -1.000} {}}]
    s21::read_points [file join $work short.txt]
} -returnCodes error -match glob -result {*single macro holds 20 points, not 21}

test s21-18 {a points file without its commit fails} -body {
    write_file [file join $work nameless.txt] [points_text {{# commit 1234567} {}}]
    s21::read_points [file join $work nameless.txt]
} -returnCodes error -match glob -result {*names no commit}

test s21-19 {a bench's points file without its CPU time fails} -body {
    set lines [list "# conditions 1.2 V, 27 C" "# linearity 0.010 dB"]
    foreach eighths [s21::points] {
        lappend lines "single [s21::ratio $eighths] -1.000"
    }
    write_file [file join $work bench.txt] [join $lines \n]
    s21::read_bench [file join $work bench.txt] single
} -returnCodes error -match glob -result {*holds no cpu_s}

#-------------------------------------------------------------------------------
# Chart
#-------------------------------------------------------------------------------

test s21-20 {the chart is a PNG with the caption strip under it} -body {
    write_file [file join $work points.txt] [points_text]
    set png [file join $work s21.png]
    s21::draw [file join $work points.txt] $png
    set stream [open $png rb]
    set head [read $stream 24]
    close $stream
    binary scan [string range $head 16 23] II width height
    list [string range $head 1 3] $width $height
} -result {PNG 640 422}

file delete -force $work
cleanupTests
