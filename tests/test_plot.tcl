#-------------------------------------------------------------------------------
# test_plot.tcl  Charts for the documents
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts plot.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_plot_[pid]]
file mkdir $work
set axes {title Test xlabel x ylabel y x {0 10 2} y {-30 0 10}}

# Width and height of a PNG from its header
proc png_size {png} {
    set stream [open $png rb]
    set header [read $stream 24]
    close $stream
    if {[string range $header 1 3] ne "PNG"} {
        error "$png is no PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

# A stand-in for gnuplot, first on the path, that keeps what it was given
proc fake_gnuplot {body} {
    global work env
    set bin [file join $work bin]
    file mkdir $bin
    set channel [open [file join $bin gnuplot] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $bin gnuplot] -permissions 0755
    set env(PATH) "$bin:$env(PATH)"
    array unset ::auto_execs
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set path $env(PATH)

test plot-1 {a chart is written as a PNG of the set size, and its files are removed} -body {
    set png [file join $work chart.png]
    plot::chart $png $axes [list [dict create label line points {0 -1 5 -25 10 -1} style line] \
        [dict create label points points {5 -24} style marker]]
    list [expr {[file size $png] > 1000}] [png_size $png] \
        [file exists [file join $work chart.gp]] [file exists [file join $work chart.dat]]
} -result {1 {640 400} 0 0}

test plot-2 {a caption draws the chart again, taller} -body {
    set png [file join $work chart.png]
    plot::caption $png {made by test_plot, "quoted", 50 %}
    png_size $png
} -result {640 422}

test plot-3 {a caption without a chart drawn before fails} -body {
    plot::caption [file join $work never.png] text
} -returnCodes error -match glob -result {plot: no chart *never.png drawn to caption}

test plot-4 {points go to gnuplot in order, held inside the frame, one block a series} -setup {
    fake_gnuplot "cp \"\$1\" '$work/seen.gp'; cp \"\${1%.gp}.dat\" '$work/seen.dat'; printf x > \"\${1%.gp}.png\""
} -body {
    plot::chart [file join $work fake.png] $axes [list \
        [dict create label first points {12 -40 5 -25 -1 3} style line] \
        [dict create label second points {2 -5} style marker colour #123456]]
    set script [read_text [file join $work seen.gp]]
    list [string trim [read_text [file join $work seen.dat]]] \
        [regexp {set xrange \[0:10\]} $script] [regexp {set yrange \[-30:0\]} $script] \
        [regexp {index 0 with lines[^,]*"#1f4e9c" title "first"} $script] \
        [regexp {index 1 with points[^,]*"#123456" title "second"} $script]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result [list "10 -30\n5 -25\n0 0\n\n\n2 -5" 1 1 1 1]

test plot-5 {gnuplot that exits non-zero fails} -setup {
    fake_gnuplot "exit 3"
} -body {
    plot::chart [file join $work failed.png] $axes [list [dict create label line points {0 -1 5 -2} style line]]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {plot: gnuplot failed on *failed.gp*}

test plot-6 {gnuplot that warns fails} -setup {
    fake_gnuplot "echo 'warning: Skipping data file with no valid points'; printf x > \"\${1%.gp}.png\""
} -body {
    plot::chart [file join $work warned.png] $axes [list [dict create label line points {0 -1 5 -2} style line]]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {plot: gnuplot failed on *warned.gp: warning: Skipping*}

test plot-7 {a missing gnuplot fails} -setup {
    set env(PATH) [file join $work no_tools]
    array unset ::auto_execs
} -body {
    plot::chart [file join $work missing.png] $axes [list [dict create label line points {0 -1 5 -2} style line]]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {plot: gnuplot is not installed}

test plot-8 {no series fails} -body {
    plot::chart [file join $work none.png] $axes {}
} -returnCodes error -match glob -result {plot: no series*}

test plot-9 {a garbled point fails} -body {
    plot::chart [file join $work garbled.png] $axes [list [dict create label bad points {0 -1 5 nan?} style line]]
} -returnCodes error -match glob -result {*no number pair*}

test plot-10 {an odd point list fails} -body {
    plot::chart [file join $work odd.png] $axes [list [dict create label odd points {0 -1 5} style line]]
} -returnCodes error -match glob -result {*no x y pairs*}

test plot-11 {axes without a range fail} -body {
    plot::chart [file join $work axes.png] {title Test xlabel x ylabel y} [list [dict create label line points {0 1 1 2} style line]]
} -returnCodes error -match glob -result {plot: the axes lack x*}

test plot-12 {an unknown style fails} -body {
    plot::chart [file join $work style.png] $axes [list [dict create label dashed points {0 -1 5 -2} style dashed]]
} -returnCodes error -match glob -result {plot: no style 'dashed'}

test plot-13 {an unknown legend corner fails} -body {
    plot::chart [file join $work legend.png] [dict replace $axes legend centre] \
        [list [dict create label line points {0 -1 5 -2} style line]]
} -returnCodes error -result {plot: no legend corner 'centre'}

test plot-14 {an empty range fails} -body {
    plot::chart [file join $work range.png] [dict replace $axes y {0 0 1}] \
        [list [dict create label line points {0 -1 5 -2} style line]]
} -returnCodes error -match glob -result {plot: empty range*}

file delete -force $work
cleanupTests
