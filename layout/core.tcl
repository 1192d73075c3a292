#-------------------------------------------------------------------------------
# core.tcl  Switches, path capacitors and last drivers
#-------------------------------------------------------------------------------

#-------------------------------------------------------------------------------
# Floorplan
#-------------------------------------------------------------------------------

set pitch      30.0
set columns    10
set rows       8
set array_x    3.0
set array_y    50.0
set arm        7.0
set base_top   [expr {$array_y - 4.5}]
set base_pitch 4.0
set slice      16.0
set width      [expr {$array_x + $columns * $pitch + 3.0}]

# Driver and switch rows. The source strap of switch 0 lies on its own base.
set driver_y   5.5
set switch_y   15.3
set nmos_dx    -4.6
set pmos_dx    2.4
set gate_dx    2.0
set input_dx   -2.1

# Bases from the innermost outwards
set base_order {4 3 5 2 6 1 7 0}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc place {cell x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# M3 to TopMetal2, centred on (x, y)
proc stack {x y} {
    foreach layer {m3 m4 m5 m6 m7} {
        rect $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
    foreach via {via3 via4} {
        rect $via [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc column_x {i} { return [expr {$::array_x + $::pitch * ($i + 0.5)}] }
proc row_y {j}    { return [expr {$::array_y + $::pitch * ($j + 0.5)}] }
proc slice_x {k}  { return [expr {$::array_x + 150.0 + ($k - 3.5) * $::slice}] }
proc base_y {k}   { return [expr {$::base_top - 1.0 - $::base_pitch * [lsearch $::base_order $k]}] }

# Path k and 7-k share columns k and 7-k. Each holds the lower three rows of
# one column and the upper three of the other. Every centroid then lies at the
# centre of the array, and an arm crosses at most three plates of its partner.
proc path_of {c r} {
    set low [expr {$c < 4 ? $c : 7 - $c}]
    set own [expr {$c < 4 ? $low : 7 - $low}]
    return [expr {$r < 3 ? $own : 7 - $own}]
}

# TopMetal2 arm of path p over column c: outer paths take the outer arms
proc arm_x {p c} {
    set side [expr {($p < 4) == ($c < 4) ? -1.0 : 1.0}]
    return [expr {[column_x [expr {$c + 1}]] + $side * $::arm}]
}

#-------------------------------------------------------------------------------
# Devices
#-------------------------------------------------------------------------------

set unit   [magic::gencell_makecell sg13g2::cap_cmim w 27.83 l 27.83 doports 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 20 guard 1 doports 0 \
                viadrn +45 viasrc -45]
set pmos   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 7 l 0.13 nf 12 guard 1 doports 0 \
                viadrn 40 viasrc +40]
set nmos   [magic::gencell_makecell sg13g2::sg13_lv_nmos w 7 l 0.13 nf 4 guard 1 doports 0 \
                viadrn 40 viasrc -40]

load core
box values 0 0 0 0

#-------------------------------------------------------------------------------
# Capacitor array
#-------------------------------------------------------------------------------

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        place $unit [column_x $i] [row_y $j]
    }
}

# Bottom plate tabs
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [column_x $i]
        set y [row_y $j]
        if {$i < $columns - 1} {
            rect m5 [expr {$x + 14.4}] [expr {$y - 0.5}] [expr {$x + $pitch - 14.4}] [expr {$y + 0.5}]
        }
        if {$j < $rows - 1} {
            rect m5 [expr {$x - 0.5}] [expr {$y + 14.4}] [expr {$x + 0.5}] [expr {$y + $pitch - 14.4}]
        }
    }
}

#-------------------------------------------------------------------------------
# Dummy ring
#-------------------------------------------------------------------------------

# Each dummy top plate climbs to TopMetal2 and drops outside the array onto
# its bottom plate. LVS drops the shorted unit.
proc dummy {i j} {
    set x [column_x $i]
    set y [row_y $j]
    set x0 $::array_x
    set y0 $::array_y
    set x1 [expr {$x0 + $::columns * $::pitch}]
    set y1 [expr {$y0 + $::rows * $::pitch}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    if {$j == 0 || $j == $::rows - 1} {
        if {$j == 0} {
            set p1 [expr {$y0 - 2.4}]
            set p2 [expr {$y0 - 0.4}]
            rect m5 [expr {$x + 1.2}] $p1 [expr {$x + 2.6}] [expr {$y0 + 0.6}]
        } else {
            set p1 [expr {$y1 + 0.4}]
            set p2 [expr {$y1 + 2.4}]
            rect m5 [expr {$x + 1.2}] [expr {$y1 - 0.6}] [expr {$x + 2.6}] $p2
        }
        rect m7 [expr {$x - 1.0}] [expr {min($y - 1.0, $p1)}] [expr {$x + 1.0}] [expr {max($y + 1.0, $p2)}]
        rect m6 [expr {$x - 1.0}] $p1 [expr {$x + 2.6}] $p2
        rect via6 [expr {$x - 0.95}] [expr {$p1 + 0.05}] [expr {$x + 0.95}] [expr {$p2 - 0.05}]
        rect via5 [expr {$x + 1.5}] [expr {$p1 + 0.69}] [expr {$x + 2.12}] [expr {$p2 - 0.69}]
    } else {
        if {$i == 0} {
            set p1 [expr {$x0 - 2.4}]
            set p2 [expr {$x0 - 0.4}]
            rect m5 $p1 [expr {$y + 1.2}] [expr {$x0 + 0.6}] [expr {$y + 2.6}]
        } else {
            set p1 [expr {$x1 + 0.4}]
            set p2 [expr {$x1 + 2.4}]
            rect m5 [expr {$x1 - 0.6}] [expr {$y + 1.2}] $p2 [expr {$y + 2.6}]
        }
        rect m7 [expr {min($x - 1.0, $p1)}] [expr {$y - 1.0}] [expr {max($x + 1.0, $p2)}] [expr {$y + 1.0}]
        rect m6 $p1 [expr {$y - 1.0}] $p2 [expr {$y + 2.6}]
        rect via6 [expr {$p1 + 0.05}] [expr {$y - 0.95}] [expr {$p2 - 0.05}] [expr {$y + 0.95}]
        rect via5 [expr {$p1 + 0.69}] [expr {$y + 1.5}] [expr {$p2 - 0.69}] [expr {$y + 2.12}]
    }
}

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            dummy $i $j
        }
    }
}

#-------------------------------------------------------------------------------
# Top plate arms and bases
#-------------------------------------------------------------------------------

for {set c 0} {$c < 8} {incr c} {
    foreach half {0 3} {
        set p [path_of $c $half]
        set x [arm_x $p $c]
        for {set r $half} {$r < $half + 3} {incr r} {
            set y [row_y [expr {$r + 1}]]
            rect via6 [expr {$x - 0.95}] [expr {$y - 1.5}] [expr {$x + 0.95}] [expr {$y + 1.5}]
        }
        rect m7 [expr {$x - 1.0}] [expr {[base_y $p] - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.5}]
    }
}

for {set p 0} {$p < 8} {incr p} {
    set low  [expr {$p < 4 ? $p : 7 - $p}]
    set left  [arm_x $p $low]
    set right [arm_x $p [expr {7 - $low}]]
    set y [base_y $p]
    rect m7 [expr {min($left, [slice_x $p]) - 1.0}] [expr {$y - 1.0}] \
        [expr {max($right, [slice_x $p]) + 1.0}] [expr {$y + 1.0}]
}

#-------------------------------------------------------------------------------
# Switches and last drivers
#-------------------------------------------------------------------------------

# Metal1 and Metal2 bars over the poly contacts at both ends of the fingers
proc gate_bars {x y reach m1 m2} {
    foreach side {-1 1} {
        set y1 [expr {$y + $side * ($reach - 0.25)}]
        set y2 [expr {$y + $side * ($reach - 0.04)}]
        rect m1 [expr {$x - $m1}] [expr {min($y1, $y2)}] [expr {$x + $m1}] [expr {max($y1, $y2)}]
        set y1 [expr {$y + $side * ($reach - 0.29)}]
        set y2 [expr {$y + $side * $reach}]
        rect m2 [expr {$x - $m2}] [expr {min($y1, $y2)}] [expr {$x + $m2}] [expr {max($y1, $y2)}]
    }
}

# Via2 over every second source/drain strip from the first one at x
proc strip_vias {x count y1 y2} {
    for {set n 0} {$n < $count} {incr n} {
        set sx [expr {$x + 1.02 * $n}]
        rect via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
    }
}

for {set k 0} {$k < 8} {incr k} {
    set s  [slice_x $k]
    set ys $switch_y
    set yd $driver_y
    set nx [expr {$s + $nmos_dx}]
    set px [expr {$s + $pmos_dx}]
    set gx [expr {$s + $gate_dx}]
    set ix [expr {$s + $input_dx}]

    # Switch, drains on rf_in below and sources on tk above
    place $switch $s $ys
    gate_bars $s $ys 2.865 5.06 4.945
    strip_vias [expr {$s - 5.1}] 11 [expr {$ys - 2.1}] [expr {$ys - 0.3}]
    strip_vias [expr {$s - 4.59}] 10 [expr {$ys + 0.3}] [expr {$ys + 2.1}]
    rect m3 [expr {$s - 5.3}] [expr {$ys - 2.2}] [expr {$s + 5.3}] [expr {$ys - 0.2}]
    rect m3 [expr {$s - 5.3}] [expr {$ys + 0.2}] [expr {$s + 5.3}] [expr {$ys + 2.2}]
    rect via3 [expr {$s - 5.0}] [expr {$ys - 2.0}] [expr {$s + 5.0}] [expr {$ys - 0.4}]

    # Top plate tap
    set yb [base_y $k]
    rect m3 [expr {$s - 0.5}] [expr {$ys + 1.0}] [expr {$s + 0.5}] $yb
    stack $s $yb

    # Last driver
    place $nmos $nx $yd
    place $pmos $px $yd
    gate_bars $nx $yd 3.865 0.98 0.865
    gate_bars $px $yd 3.865 3.02 2.905

    # Sources: nMOS to vss in the upper band, pMOS to vdd in the lower band
    strip_vias [expr {$nx - 0.51}] 2 [expr {$yd + 1.4}] [expr {$yd + 3.1}]
    strip_vias [expr {$px - 2.55}] 6 [expr {$yd - 3.1}] [expr {$yd - 1.4}]
    rect m3 [expr {$nx - 2.1}] [expr {$yd + 1.3}] [expr {$nx + 0.8}] [expr {$yd + 3.2}]
    rect m3 [expr {$px - 2.8}] [expr {$yd - 3.2}] [expr {$px + 4.15}] [expr {$yd - 1.3}]
    rect via3 [expr {$nx - 2.0}] [expr {$yd + 1.4}] [expr {$nx + 0.7}] [expr {$yd + 3.1}]
    rect via3 [expr {$px - 2.7}] [expr {$yd - 3.1}] [expr {$px + 4.05}] [expr {$yd - 1.4}]

    # Well and substrate ties onto the source straps
    rect m1 [expr {$nx - 2.1}] [expr {$yd + 1.4}] [expr {$nx - 1.45}] [expr {$yd + 3.1}]
    rect m2 [expr {$nx - 2.1}] [expr {$yd + 1.4}] [expr {$nx - 1.7}] [expr {$yd + 3.1}]
    rect via1 [expr {$nx - 2.05}] [expr {$yd + 1.5}] [expr {$nx - 1.75}] [expr {$yd + 3.0}]
    rect via2 [expr {$nx - 2.05}] [expr {$yd + 1.5}] [expr {$nx - 1.75}] [expr {$yd + 3.0}]
    rect m1 [expr {$px + 3.49}] [expr {$yd - 3.1}] [expr {$px + 4.15}] [expr {$yd - 1.4}]
    rect m2 [expr {$px + 3.7}] [expr {$yd - 3.1}] [expr {$px + 4.15}] [expr {$yd - 1.4}]
    rect via1 [expr {$px + 3.75}] [expr {$yd - 3.0}] [expr {$px + 4.05}] [expr {$yd - 1.5}]
    rect via2 [expr {$px + 3.75}] [expr {$yd - 3.0}] [expr {$px + 4.05}] [expr {$yd - 1.5}]
    rect m1 [expr {$s - 5.1}] [expr {$yd + 4.01}] [expr {$s - 4.1}] [expr {$ys - 3.01}]

    # Output strap over all drains
    strip_vias [expr {$nx - 1.02}] 3 [expr {$yd - 0.8}] [expr {$yd + 0.8}]
    strip_vias [expr {$px - 3.06}] 7 [expr {$yd - 0.8}] [expr {$yd + 0.8}]
    rect m3 [expr {$nx - 1.2}] [expr {$yd - 0.9}] [expr {$px + 3.2}] [expr {$yd + 0.9}]

    # Phase line gk from the driver output to the switch gates
    rect m3 [expr {$gx - 0.25}] [expr {$yd}] [expr {$gx + 0.25}] [expr {$ys - 3.1}]
    rect m2 [expr {$gx - 0.3}] [expr {$ys - 3.65}] [expr {$gx + 0.3}] [expr {$ys - 2.575}]
    rect via2 [expr {$gx - 0.2}] [expr {$ys - 3.6}] [expr {$gx + 0.2}] [expr {$ys - 3.15}]

    # Driver input gbk from the lower edge
    rect m2 [expr {$nx + 0.865}] [expr {$yd - 3.865}] [expr {$px - 2.905}] [expr {$yd - 3.575}]
    rect m2 [expr {$ix - 0.3}] [expr {$yd - 4.65}] [expr {$ix + 0.3}] [expr {$yd - 3.575}]
    rect via2 [expr {$ix - 0.2}] [expr {$yd - 4.6}] [expr {$ix + 0.2}] [expr {$yd - 4.15}]
    rect m3 [expr {$ix - 0.25}] 0 [expr {$ix + 0.25}] [expr {$yd - 4.1}]
}

#-------------------------------------------------------------------------------
# Rails and rf_in
#-------------------------------------------------------------------------------

rect m4 0 [expr {$driver_y + 1.3}] $width [expr {$driver_y + 3.2}]
rect m4 0 [expr {$driver_y - 3.2}] $width [expr {$driver_y - 1.3}]
rect m4 0 [expr {$switch_y - 2.2}] [expr {[slice_x 7] + 5.3}] [expr {$switch_y - 0.2}]

#-------------------------------------------------------------------------------
# Ports
#-------------------------------------------------------------------------------

pin rf_in  m4 0 [expr {$switch_y - 2.2}] 1.0 [expr {$switch_y - 0.2}]
set y [row_y 1]
pin rf_out m5 [expr {$array_x - 2.4}] [expr {$y + 1.2}] [expr {$array_x - 1.4}] [expr {$y + 2.6}]
for {set k 0} {$k < 8} {incr k} {
    set ix [expr {[slice_x $k] + $input_dx}]
    pin gb$k m3 [expr {$ix - 0.25}] 0 [expr {$ix + 0.25}] 0.5
}
pin vdd    m4 0 [expr {$driver_y - 3.2}] 1.0 [expr {$driver_y - 1.3}]
pin vss    m4 0 [expr {$driver_y + 1.3}] 1.0 [expr {$driver_y + 3.2}]

#-------------------------------------------------------------------------------
# Output
#-------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
