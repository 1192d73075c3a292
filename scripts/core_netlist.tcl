#-------------------------------------------------------------------------------
# core_netlist.tcl  Extracted core with its fingers joined
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/core_netlist.tcl MAGIC_NETLIST SCHEMATIC OUTPUT
#
# Magic writes each finger of a multi-finger PCell as a device of its own.
# The kit divides the outer fringe (cfrw) by ng, so a finger simulated alone
# carries the fringe of a one-finger device, about 35 % more gate capacitance
# on the switches than the drawn 20-finger device has. Parallel fingers are
# therefore joined into one device with ng fingers and their summed widths,
# areas and perimeters, as the schematic has them. Every wiring capacitance
# is kept. The phase lines and top plates get their schematic names (gK and
# tK) from the ports that drive them, so that benches can probe them.

source [file join [file dirname [info script]] bench.tcl]

namespace eval core_netlist {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable mos_sizes  {w l ad as pd ps ng}
    variable supplies   {vdd vss}
    variable input      rf_in
    variable paths      8
}

#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

proc core_netlist::read_file {path} {
    bench::read_file $path "core_netlist: cannot read $path"
}

# Lines with their continuations joined, comments dropped
proc core_netlist::lines {text} {
    set joined {}
    foreach line [split $text "\n"] {
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "core_netlist: continuation with no line before it"
            }
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend joined $line
    }
    return $joined
}

proc core_netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "core_netlist: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# One element line as a dict: kind (mos, cap_cmim, c or instance), name,
# nets, and a MOS's model and sizes, a capacitor's value or sizes as written,
# or an instance's cell. cells holds the names of the subcircuits defined.
proc core_netlist::element {line cells} {
    variable mos_models
    variable mos_sizes
    set words [regexp -all -inline {\S+} $line]
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        c {
            if {[llength $words] != 4} {
                error "core_netlist: capacitor line not understood: $line"
            }
            number [lindex $words 3]
            return [dict create kind c name [lindex $words 0] nets [lrange $words 1 2] \
                value [lindex $words 3]]
        }
        x {}
        default {
            error "core_netlist: line not understood: $line"
        }
    }

    set positional {}
    set sizes [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set sizes [string tolower $key] $value
        } elseif {[dict size $sizes] > 0} {
            error "core_netlist: node after a parameter: $line"
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    set nets [lrange $positional 0 end-1]

    if {$model in $cells} {
        if {[dict size $sizes] > 0} {
            error "core_netlist: parameters on a subcircuit instance: $line"
        }
        return [dict create kind instance name [lindex $words 0] nets $nets cell $model]
    }
    if {$model in $mos_models} {
        if {[llength $nets] != 4} {
            error "core_netlist: a MOS needs four nodes: $line"
        }
        set values [dict create ng 1]
        dict for {key value} $sizes {
            if {$key ni $mos_sizes} {
                error "core_netlist: unexpected parameter '$key': $line"
            }
            dict set values $key [number $value]
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "core_netlist: no $key on a MOS: $line"
            }
        }
        return [dict create kind mos name [lindex $words 0] nets $nets model $model sizes $values]
    }
    if {$model eq "cap_cmim"} {
        if {[llength $nets] != 2} {
            error "core_netlist: a cap_cmim needs two nodes: $line"
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "core_netlist: no $key on a cap_cmim: $line"
            }
            number [dict get $sizes $key]
        }
        return [dict create kind cap_cmim name [lindex $words 0] nets $nets sizes $sizes]
    }
    error "core_netlist: unexpected device '$model': $line"
}

# Subcircuits by name, each {ports elements}, with the lines outside any
# subcircuit under the name {}
proc core_netlist::parse {lines} {
    set cells {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend cells [lindex $words 1]
        }
    }

    set blocks [dict create {} [list {} {}]]
    set current {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$current ne {}} {
                    error "core_netlist: .subckt inside .subckt $current"
                }
                set current [lindex $words 1]
                dict set blocks $current [list [lrange $words 2 end] {}]
            }
            .ends {
                if {$current eq {}} {
                    error "core_netlist: .ends with no .subckt"
                }
                set current {}
            }
            .end {}
            default {
                if {[string index $line 0] eq "."} {
                    error "core_netlist: line not understood: $line"
                }
                lassign [dict get $blocks $current] ports elements
                lappend elements [element $line $cells]
                dict set blocks $current [list $ports $elements]
            }
        }
    }
    if {$current ne {}} {
        error "core_netlist: .subckt $current has no .ends"
    }
    return $blocks
}

# Devices of a subcircuit with every instance expanded. Nets of a subcircuit
# that are not its ports take the instance path as a prefix.
proc core_netlist::flatten {blocks cell {nets {}} {prefix {}} {depth 0}} {
    if {$depth > 20} {
        error "core_netlist: subcircuits nest too deep at $cell"
    }
    lassign [dict get $blocks $cell] ports elements
    if {[llength $nets] == 0} {
        set nets $ports
    }
    if {[llength $nets] != [llength $ports]} {
        error "core_netlist: $prefix has [llength $nets] nodes, and $cell [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set flat {}
    foreach element $elements {
        set mapped [lmap net [dict get $element nets] {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}
        }]
        if {[dict get $element kind] eq "instance"} {
            lappend flat {*}[flatten $blocks [dict get $element cell] $mapped \
                "$prefix[dict get $element name]/" [expr {$depth + 1}]]
            continue
        }
        dict set element nets $mapped
        dict set element name "$prefix[dict get $element name]"
        lappend flat $element
    }
    return $flat
}

# The core's devices, from its subcircuit or, in a flat file, the top level
proc core_netlist::devices {blocks} {
    if {[dict exists $blocks core]} {
        set devices [flatten $blocks core]
    } else {
        set devices [flatten $blocks {}]
    }
    if {[llength $devices] == 0} {
        error "core_netlist: the netlist holds no devices"
    }
    return $devices
}

#-------------------------------------------------------------------------------
# Fingers
#-------------------------------------------------------------------------------

# Parallel MOS (same model, gate, bulk and length, drain and source in either
# order) become one device. Widths, areas, perimeters and fingers add up, each
# area and perimeter on the side it lies on.
proc core_netlist::join_fingers {elements} {
    set joined [dict create]
    set others {}
    foreach element $elements {
        if {[dict get $element kind] ne "mos"} {
            lappend others $element
            continue
        }
        lassign [dict get $element nets] drain gate source bulk
        set sizes [dict get $element sizes]
        set key [list [dict get $element model] $gate $bulk [format %.6g [dict get $sizes l]] \
                     [lsort [list $drain $source]]]
        if {![dict exists $joined $key]} {
            dict set joined $key $element
            continue
        }
        set first [dict get $joined $key]
        set total [dict get $first sizes]
        if {$drain eq [lindex [dict get $first nets] 0]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {own theirs} $sides {
            dict set total $theirs [expr {[dict get $total $theirs] + [dict get $sizes $own]}]
        }
        foreach key_size {w ng} {
            dict set total $key_size [expr {[dict get $total $key_size] + [dict get $sizes $key_size]}]
        }
        dict set first sizes $total
        dict set joined $key $first
    }
    concat [dict values $joined] $others
}

# Capacitors between the same two nets become one, and one whose ends lie on
# the same net is dropped, because no charge flows through it
proc core_netlist::join_capacitors {elements} {
    set joined [dict create]
    set others {}
    foreach element $elements {
        if {[dict get $element kind] ne "c"} {
            lappend others $element
            continue
        }
        set nets [lsort [dict get $element nets]]
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            continue
        }
        set value [number [dict get $element value]]
        if {[dict exists $joined $nets]} {
            set value [expr {$value + [dict get $joined $nets value]}]
        }
        dict set joined $nets [dict create kind c name C nets $nets value $value]
    }
    set capacitors [lmap element [dict values $joined] {
        dict set element value [format %.6gf [expr {[dict get $element value] / 1e-15}]]
    }]
    concat $others $capacitors
}

#-------------------------------------------------------------------------------
# Net names
#-------------------------------------------------------------------------------

# The one net that devices gated by gate connect to, other than the nets in
# skip. Fails unless there is exactly one.
proc core_netlist::driven_net {elements gate skip what} {
    set found {}
    foreach element $elements {
        if {[dict get $element kind] ne "mos"} {
            continue
        }
        lassign [dict get $element nets] drain net source bulk
        if {$net ne $gate} {
            continue
        }
        foreach side [list $drain $source] {
            if {$side ni $skip && $side ni $found} {
                lappend found $side
            }
        }
    }
    if {[llength $found] != 1} {
        error "core_netlist: $what of $gate is [llength $found] nets ([join $found {, }]), not one"
    }
    lindex $found 0
}

# Old net name to schematic name, for each path's phase line and top plate
proc core_netlist::phase_names {elements} {
    variable supplies
    variable input
    variable paths
    set names [dict create]
    for {set k 0} {$k < $paths} {incr k} {
        set line [driven_net $elements gb$k $supplies "the last stage output"]
        set plate [driven_net $elements $line [list $input] "the switch"]
        dict set names $line g$k
        dict set names $plate t$k
    }
    return $names
}

proc core_netlist::rename {elements names} {
    set used {}
    foreach element $elements {
        lappend used {*}[dict get $element nets]
    }
    dict for {old new} $names {
        if {$new ne $old && $new in $used} {
            error "core_netlist: net $new already exists, so $old cannot take its name"
        }
    }
    lmap element $elements {
        dict set element nets [lmap net [dict get $element nets] {
            expr {[dict exists $names $net] ? [dict get $names $net] : $net}
        }]
        set element
    }
}

#-------------------------------------------------------------------------------
# Writing
#-------------------------------------------------------------------------------

proc core_netlist::ports {schematic} {
    foreach line [lines $schematic] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "core"} {
            return [lrange $words 2 end]
        }
    }
    error "core_netlist: the schematic has no .subckt core"
}

proc core_netlist::size_text {key value} {
    switch -- $key {
        ad - as {return [format %.6gp [expr {$value / 1e-12}]]}
        ng      {return [format %d [expr {round($value)}]]}
        default {return [format %.6gu [expr {$value / 1e-6}]]}
    }
}

proc core_netlist::write {elements ports source} {
    set used {}
    foreach element $elements {
        lappend used {*}[dict get $element nets]
    }
    foreach port $ports {
        if {$port ni $used} {
            error "core_netlist: port $port is on no device"
        }
    }
    set out [list "* Written by scripts/core_netlist.tcl from $source" ".subckt core $ports"]
    set index 0
    foreach element $elements {
        set nets [dict get $element nets]
        switch -- [dict get $element kind] {
            mos {
                set sizes [dict get $element sizes]
                set words [list X[incr index] {*}$nets [dict get $element model]]
                foreach key {w l ng ad as pd ps} {
                    lappend words $key=[size_text $key [dict get $sizes $key]]
                }
                lappend words pre_layout=0
            }
            cap_cmim {
                set words [list X[incr index] {*}$nets cap_cmim]
                dict for {key value} [dict get $element sizes] {
                    lappend words $key=$value
                }
            }
            c {
                set words [list C[incr index] {*}$nets [dict get $element value]]
            }
        }
        lappend out [join $words " "]
    }
    lappend out ".ends core"
    join $out "\n"
}

proc core_netlist::convert {magic schematic} {
    set elements [join_capacitors [join_fingers [devices [parse [lines [read_file $magic]]]]]]
    set elements [rename $elements [phase_names $elements]]
    write $elements [ports [read_file $schematic]] [file tail $magic]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/core_netlist.tcl MAGIC_NETLIST SCHEMATIC OUTPUT"
        exit 2
    }
    lassign $argv magic schematic output
    if {[catch {core_netlist::convert $magic $schematic} text]} {
        puts stderr $text
        exit 1
    }
    bench::write_file $output "$text\n"
}
