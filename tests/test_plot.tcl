#-------------------------------------------------------------------------------
# test_plot.tcl  Charts for the documents
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts plot.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_plot_[pid]]
file mkdir $work
set axes {title Test xlabel x ylabel y x {0 10 2} y {-30 0 10}}

test plot-1 {a chart is written as a PNG} -body {
    set png [file join $work chart.png]
    plot::chart $png $axes [list [dict create label line points {0 -1 5 -25 10 -1} style line] \
        [dict create label points points {5 -24} style marker]]
    set stream [open $png rb]
    set magic [read $stream 8]
    close $stream
    list [expr {[file size $png] > 1000}] [string range $magic 1 3]
} -result {1 PNG}

test plot-2 {no series fails} -body {
    plot::chart [file join $work none.png] $axes {}
} -returnCodes error -match glob -result {plot: no series*}

test plot-3 {a garbled point fails} -body {
    plot::chart [file join $work garbled.png] $axes [list [dict create label bad points {0 -1 5 nan?} style line]]
} -returnCodes error -match glob -result {*no number pair*}

test plot-4 {an odd point list fails} -body {
    plot::chart [file join $work odd.png] $axes [list [dict create label odd points {0 -1 5} style line]]
} -returnCodes error -match glob -result {*no x y pairs*}

test plot-5 {axes without a range fail} -body {
    plot::chart [file join $work axes.png] {title Test xlabel x ylabel y} [list [dict create label line points {0 1 1 2} style line]]
} -returnCodes error -match glob -result {plot: the axes lack x*}

test plot-6 {an unknown style fails} -body {
    plot::chart [file join $work style.png] $axes [list [dict create label dashed points {0 -1 5 -2} style dashed]]
} -returnCodes error -match glob -result {plot: no style 'dashed'}

file delete -force $work
cleanupTests
