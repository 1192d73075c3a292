#-------------------------------------------------------------------------------
# plot.tcl  Line charts as PNG through ImageMagick
#-------------------------------------------------------------------------------

namespace eval plot {
    variable width    640
    variable height   400
    variable margin   {70 20 30 55}
    variable colours  {#1f4e9c #c0392b #27853a #8e44ad #d68910 #555555}
    variable font     DejaVu-Sans
}

# Ticks between two limits at a fixed step
proc plot::ticks {low high step} {
    set values {}
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    for {set value $first} {$value <= $high + 1e-9 * abs($step)} {set value [expr {$value + $step}]} {
        lappend values $value
    }
    return $values
}

proc plot::label {value} {
    if {abs($value - round($value)) < 1e-9} {
        return [format %d [expr {int(round($value))}]]
    }
    string trimright [format %.2f $value] 0
}

# A series' own colour, else the next of the palette
proc plot::colour_of {line index} {
    variable colours
    if {[dict exists $line colour]} {
        return [dict get $line colour]
    }
    lindex $colours [expr {$index % [llength $colours]}]
}

# MVG quoting: the text goes inside single quotes
proc plot::quote {text} {
    return "'[string map {' \\'} $text]'"
}

# Draws one chart. axes is a dict with title, xlabel, ylabel, x {low high
# step}, y {low high step} and, if wanted, the legend's place (top_left,
# top_right, middle_left, middle_right, bottom_left or bottom_right). Each
# series is a dict with label, points (a flat x y list), style (line,
# marker or both) and, if wanted, colour.
proc plot::chart {png axes series} {
    variable width
    variable height
    variable margin
    variable colours
    variable font

    foreach key {title xlabel ylabel x y} {
        if {![dict exists $axes $key]} {
            error "plot: the axes lack $key"
        }
    }
    if {[llength $series] == 0} {
        error "plot: no series for $png"
    }
    lassign $margin left right top bottom
    lassign [dict get $axes x] xlow xhigh xstep
    lassign [dict get $axes y] ylow yhigh ystep
    if {$xhigh <= $xlow || $yhigh <= $ylow} {
        error "plot: empty range for $png"
    }
    set plot_width  [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set to_x [list apply {{left span low high value} {
        expr {$left + $span * ($value - $low) / ($high - $low)}
    }} $left $plot_width $xlow $xhigh]
    set to_y [list apply {{top span low high value} {
        expr {$top + $span * ($high - $value) / ($high - $low)}
    }} $top $plot_height $ylow $yhigh]

    # Frame and grid
    set draw {}
    lappend draw "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
    lappend draw "font $font" "font-size 12" "stroke-width 1"
    foreach value [ticks $xlow $xhigh $xstep] {
        set x [{*}$to_x $value]
        lappend draw "stroke #dddddd" "line $x,$top $x,[expr {$top + $plot_height}]"
        lappend draw "stroke none" "fill black" "text-anchor middle" \
            "text $x,[expr {$top + $plot_height + 16}] [quote [label $value]]"
    }
    foreach value [ticks $ylow $yhigh $ystep] {
        set y [{*}$to_y $value]
        lappend draw "stroke #dddddd" "line $left,$y [expr {$left + $plot_width}],$y"
        lappend draw "stroke none" "fill black" "text-anchor end" \
            "text [expr {$left - 6}],[expr {$y + 4}] [quote [label $value]]"
    }
    lappend draw "fill none" "stroke black" \
        "rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"

    # Titles
    lappend draw "stroke none" "fill black" "text-anchor middle" "font-size 13" \
        "text [expr {$left + $plot_width / 2}],[expr {$top - 10}] [quote [dict get $axes title]]" \
        "text [expr {$left + $plot_width / 2}],[expr {$height - 12}] [quote [dict get $axes xlabel]]"
    lappend draw "push graphic-context" "translate 18,[expr {$top + $plot_height / 2}]" "rotate -90" \
        "text 0,0 [quote [dict get $axes ylabel]]" "pop graphic-context"

    # Series, held inside the frame
    set index 0
    foreach line $series {
        set colour [colour_of $line $index]
        set points [dict get $line points]
        if {[llength $points] < 2 || [llength $points] % 2} {
            error "plot: series '[dict get $line label]' has no x y pairs"
        }
        set coordinates {}
        foreach {x y} $points {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "plot: '$x $y' in series '[dict get $line label]' is no number pair"
            }
            set x [expr {min(max($x, $xlow), $xhigh)}]
            set y [expr {min(max($y, $ylow), $yhigh)}]
            lappend coordinates "[format %.1f [{*}$to_x $x]],[format %.1f [{*}$to_y $y]]"
        }
        set style [dict get $line style]
        if {$style ni {line marker both}} {
            error "plot: no style '$style'"
        }
        if {$style in {line both}} {
            lappend draw "fill none" "stroke $colour" "stroke-width 2" "polyline [join $coordinates { }]"
        }
        if {$style in {marker both}} {
            lappend draw "fill $colour" "stroke $colour" "stroke-width 1"
            foreach point $coordinates {
                lassign [split $point ,] x y
                lappend draw "circle $x,$y [expr {$x + 4}],$y"
            }
        }
        incr index
    }

    # Legend, top left unless the axes name another corner
    set corner top_left
    if {[dict exists $axes legend]} {
        set corner [dict get $axes legend]
    }
    if {$corner ni {top_left top_right middle_left middle_right bottom_left bottom_right}} {
        error "plot: no legend corner '$corner'"
    }
    set x [expr {$left + 12}]
    if {[string match *right $corner]} {
        set x [expr {$left + $plot_width - 190}]
    }
    set y [expr {$top + 16}]
    if {[string match bottom* $corner]} {
        set y [expr {$top + $plot_height - 16 * [llength $series] + 6}]
    } elseif {[string match middle* $corner]} {
        set y [expr {$top + ($plot_height - 16 * [llength $series]) / 2 + 12}]
    }
    set index 0
    foreach line $series {
        set colour [colour_of $line $index]
        if {[dict get $line style] ne "marker"} {
            lappend draw "fill none" "stroke $colour" "stroke-width 2" "line $x,[expr {$y - 4}] [expr {$x + 22}],[expr {$y - 4}]"
        } else {
            lappend draw "fill $colour" "stroke $colour" "stroke-width 1" \
                "circle [expr {$x + 11}],[expr {$y - 4}] [expr {$x + 15}],[expr {$y - 4}]"
        }
        lappend draw "stroke none" "fill black" "text-anchor start" "font-size 12" \
            "text [expr {$x + 30}],$y [quote [dict get $line label]]"
        set y [expr {$y + 16}]
        incr index
    }

    set mvg [file rootname $png].mvg
    set channel [open $mvg w]
    puts $channel [join $draw \n]
    close $channel
    if {[catch {exec convert -size ${width}x$height mvg:$mvg -strip PNG8:$png} message]} {
        error "plot: ImageMagick failed on $mvg: $message"
    }
    file delete $mvg
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: no picture written to $png"
    }
}

# Adds one line of text in a white strip under a chart
proc plot::caption {png text} {
    variable font
    if {![file exists $png]} {
        error "plot: no picture $png to caption"
    }
    if {[catch {exec convert $png -background white -gravity south -splice 0x22 -font $font \
                    -pointsize 12 -fill black -annotate +0+5 [string map {% %%} $text] \
                    -strip PNG8:$png} message]} {
        error "plot: ImageMagick failed to caption $png: $message"
    }
}
