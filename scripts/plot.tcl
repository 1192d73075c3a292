#-------------------------------------------------------------------------------
# plot.tcl  Line charts as PNG through gnuplot
#-------------------------------------------------------------------------------

namespace eval plot {
    variable width    640
    variable height   400
    variable colours  {#1f4e9c #c0392b #27853a #8e44ad #d68910 #555555}
    variable font     {DejaVu Sans,10}
    variable legends  [dict create \
        top_left     {left top}     top_right    {right top} \
        middle_left  {left center}  middle_right {right center} \
        bottom_left  {left bottom}  bottom_right {right bottom}]

    # Axes and series of every chart drawn, by PNG, for a caption added later
    variable charts   [dict create]
}

# A series' own colour, else the next of the palette
proc plot::colour_of {line index} {
    variable colours
    if {[dict exists $line colour]} {
        return [dict get $line colour]
    }
    lindex $colours [expr {$index % [llength $colours]}]
}

# Double-quoted gnuplot string
proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Draws one chart. axes is a dict with title, xlabel, ylabel, x {low high
# step}, y {low high step} and, if wanted, the legend's place (top_left,
# top_right, middle_left, middle_right, bottom_left or bottom_right). Each
# series is a dict with label, points (a flat x y list), style (line,
# marker or both) and, if wanted, colour.
proc plot::chart {png axes series} {
    variable charts
    draw $png $axes $series {}
    dict set charts [file normalize $png] [list $axes $series]
}

# Adds one line of text under a chart drawn before, which is drawn again
proc plot::caption {png text} {
    variable charts
    set key [file normalize $png]
    if {![file exists $png] || ![dict exists $charts $key]} {
        error "plot: no chart $png drawn to caption"
    }
    lassign [dict get $charts $key] axes series
    draw $png $axes $series $text
}

proc plot::draw {png axes series caption} {
    variable width
    variable height
    variable font
    variable legends

    # Checks
    foreach key {title xlabel ylabel x y} {
        if {![dict exists $axes $key]} {
            error "plot: the axes lack $key"
        }
    }
    if {[llength $series] == 0} {
        error "plot: no series for $png"
    }
    lassign [dict get $axes x] xlow xhigh xstep
    lassign [dict get $axes y] ylow yhigh ystep
    if {$xhigh <= $xlow || $yhigh <= $ylow} {
        error "plot: empty range for $png"
    }
    set legend top_left
    if {[dict exists $axes legend]} {
        set legend [dict get $axes legend]
    }
    if {![dict exists $legends $legend]} {
        error "plot: no legend corner '$legend'"
    }

    # Data, a block a series, held inside the frame
    set blocks {}
    set plots {}
    set index 0
    foreach line $series {
        set points [dict get $line points]
        if {[llength $points] < 2 || [llength $points] % 2} {
            error "plot: series '[dict get $line label]' has no x y pairs"
        }
        set rows {}
        foreach {x y} $points {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "plot: '$x $y' in series '[dict get $line label]' is no number pair"
            }
            lappend rows [format "%.9g %.9g" [expr {min(max($x, $xlow), $xhigh)}] \
                              [expr {min(max($y, $ylow), $yhigh)}]]
        }
        lappend blocks [join $rows \n]
        set style [dict get $line style]
        switch -- $style {
            line    { set with "lines lw 2" }
            marker  { set with "points pt 7 ps 0.9" }
            both    { set with "linespoints lw 2 pt 7 ps 0.9" }
            default { error "plot: no style '$style'" }
        }
        lappend plots [format "data index %d with %s lc rgb %s title %s" $index $with \
            [quote [colour_of $line $index]] [quote [dict get $line label]]]
        incr index
    }

    # Script
    set base [file rootname $png]
    set data $base.dat
    set bottom [expr {$caption eq {} ? 3.5 : 5.5}]
    set total [expr {$caption eq {} ? $height : $height + 22}]
    set lines [list \
        "set terminal pngcairo size $width,$total font [quote $font] noenhanced" \
        "set output [quote $png]" \
        "data = [quote $data]" \
        "set lmargin 9" "set rmargin 3" "set tmargin 2.5" "set bmargin $bottom" \
        "set title [quote [dict get $axes title]]" \
        "set xlabel [quote [dict get $axes xlabel]]" \
        "set ylabel [quote [dict get $axes ylabel]]" \
        "set xrange \[$xlow:$xhigh\]" "set yrange \[$ylow:$yhigh\]" \
        "set xtics $xlow, $xstep, $xhigh" "set ytics $ylow, $ystep, $yhigh" \
        "set format x \"%g\"" "set format y \"%g\"" \
        "set tics nomirror" \
        "set grid xtics ytics lt 1 lc rgb \"#d8d8d8\" lw 1" \
        "set key inside [dict get $legends $legend] Left reverse opaque samplen 2.5 spacing 1.1"]
    if {$caption ne {}} {
        lappend lines "set label 1 [quote $caption] at screen 0.5, character 1 center"
    }
    lappend lines "plot [join $plots ", \\\n     "]"

    # Drawing
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed"
    }
    set script $base.gp
    set channel [open $data w]
    puts $channel [join $blocks "\n\n\n"]
    close $channel
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        file delete $png
        error "plot: gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: no picture written to $png"
    }
    file delete $data $script
}
