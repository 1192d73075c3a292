#-------------------------------------------------------------------------------
# ctrl_netlist.tcl  Gate-level Verilog to a standard-cell SPICE subcircuit
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/ctrl_netlist.tcl GATES.v KIT.spice OUTPUT.spice
#
# Every cell instance becomes an X line of the kit's subcircuit, its pins in
# the order of the kit's .subckt line and its supplies on vdd and vss, which
# follow the module's own ports.

source [file join [file dirname [info script]] bench.tcl]

namespace eval gates {
    variable supplies {VDD vdd VSS vss}

    # Wire-load model 0_1k of the kit's typical Liberty: length in um by
    # fanout, slope past the table, and capacitance per um in fF
    variable wire_lengths  {1 6.43 5 38.56 20 146.8}
    variable wire_slope    7.387
    variable wire_cap      0.1
}

#-------------------------------------------------------------------------------
# Kit netlist
#-------------------------------------------------------------------------------

# Port lists of every .subckt of a SPICE file, by name
proc gates::read_kit {path} {
    set text [bench::read_file $path "gates: no kit netlist $path"]

    # join continuation lines first
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)} $line -> name ports]} {
            dict set cells $name [regexp -all -inline {\S+} $ports]
        }
    }
    if {[dict size $cells] == 0} {
        error "gates: $path holds no .subckt line"
    }
    return $cells
}

#-------------------------------------------------------------------------------
# Gate-level Verilog
#-------------------------------------------------------------------------------

proc gates::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text { } text
    return $text
}

# A net reference: name or name[bit], escaped or not
proc gates::net_ref {text} {
    set text [string trim $text]
    if {[regexp {^\\(\S+)$} $text -> escaped]} {
        set text $escaped
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*([0-9]+)\s*\])?$} $text -> name bit]} {
        if {$bit ne ""} {
            return "$name\[$bit\]"
        }
        return $name
    }
    error "gates: '$text' is no single-bit net"
}

# Nets of a declaration, one for each bit
proc gates::declared {range names} {
    set nets {}
    foreach name [split $names ,] {
        set name [string trim $name]
        if {[regexp {^\\(\S+)$} $name -> escaped]} {
            set name $escaped
        } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
            error "gates: '$name' is no net name"
        }
        if {$range eq ""} {
            lappend nets $name
            continue
        }
        lassign $range high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {$bit != $low + $step} {incr bit $step} {
            lappend nets "$name\[$bit\]"
        }
    }
    return $nets
}

# Returns a dict: name, ports (in header order), directions (port to input or
# output), nets (every declared bit), instances (list of {name cell pins},
# pins a dict from pin to net) and aliases (list of {left right}).
proc gates::parse_verilog {path} {
    set text [strip_comments [bench::read_file $path "gates: no gate-level netlist $path"]]

    set module {}
    set ended 0
    set ports {}
    set directions [dict create]
    set nets [dict create]
    set instances {}
    set aliases {}
    set vector_ports {}

    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq ""} {
            continue
        }
        if {$ended} {
            if {[regexp {^endmodule\M} $statement]} {
                error "gates: more than one module in $path, so the design is not flat"
            }
            error "gates: text after endmodule in $path: '$statement'"
        }
        if {[regexp {^endmodule( |$)(.*)$} $statement -> - rest]} {
            if {$module eq ""} {
                error "gates: endmodule before any module in $path"
            }
            set ended 1
            set statement [string trim $rest]
            if {$statement eq ""} {
                continue
            }
            if {[regexp {^module\M} $statement]} {
                error "gates: more than one module in $path, so the design is not flat"
            }
            error "gates: text after endmodule in $path: '$statement'"
        }

        # module header
        if {[regexp {^module ([A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} $statement -> name list]} {
            if {$module ne ""} {
                error "gates: more than one module in $path, so the design is not flat"
            }
            set module $name
            foreach port [split $list ,] {
                lappend ports [net_ref $port]
            }
            continue
        }
        if {$module eq ""} {
            error "gates: '$statement' comes before the module header in $path"
        }

        # declarations
        if {[regexp {^(input|output|inout|wire)(?: \[ ?([0-9]+) ?: ?([0-9]+) ?\])? (.+)$} $statement -> kind high low names]} {
            set range [expr {$high eq "" ? "" : [list $high $low]}]
            set bits [declared $range $names]
            switch -- $kind {
                inout {
                    error "gates: inout port in $path"
                }
                input - output {
                    if {$range ne ""} {
                        lappend vector_ports {*}[split $names ,]
                    }
                    foreach bit $bits {
                        dict set directions $bit $kind
                    }
                }
            }
            foreach bit $bits {
                dict set nets $bit 1
            }
            continue
        }

        # net aliases
        if {[regexp {^assign (.+?) ?= ?(.+)$} $statement -> left right]} {
            if {[regexp {^[0-9]*'} [string trim $right]]} {
                error "gates: constant '$right' on $left in $path, where a tie cell is needed"
            }
            lappend aliases [list [net_ref $left] [net_ref $right]]
            continue
        }

        # cell instances
        if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*) (\\\S+|[A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} $statement -> cell name body]} {
            set pins [dict create]
            set body [string trim $body]
            if {$body eq ""} {
                error "gates: instance $name of $cell has no pins"
            }
            foreach connection [split $body ,] {
                if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*$} $connection -> pin net]} {
                    error "gates: instance $name has an unreadable connection '[string trim $connection]'"
                }
                if {[string trim $net] eq ""} {
                    error "gates: pin $pin of instance $name is left unconnected"
                }
                if {[dict exists $pins $pin]} {
                    error "gates: pin $pin of instance $name is connected twice"
                }
                dict set pins $pin [net_ref $net]
            }
            lappend instances [list [string trimleft $name \\] $cell $pins]
            continue
        }

        error "gates: unreadable statement in $path: '$statement'"
    }

    if {$module eq ""} {
        error "gates: no module in $path"
    }
    if {!$ended} {
        error "gates: module $module in $path has no endmodule"
    }
    if {[llength $vector_ports] > 0} {
        error "gates: vector ports ([join $vector_ports {, }]) are not supported"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "gates: port $port of $module has no direction"
        }
    }
    dict for {port direction} $directions {
        if {$port ni $ports} {
            error "gates: $direction $port is not in the header of $module"
        }
    }
    if {[llength $instances] == 0} {
        error "gates: module $module holds no cell"
    }
    dict create name $module ports $ports directions $directions \
        nets [dict keys $nets] instances $instances aliases $aliases
}

#-------------------------------------------------------------------------------
# Wire loads
#-------------------------------------------------------------------------------

# Estimated wire capacitance in fF for a net of the given fanout
proc gates::wire_load {fanout} {
    variable wire_lengths
    variable wire_slope
    variable wire_cap
    set fanout [expr {max(1, $fanout)}]
    set previous {}
    foreach {count length} $wire_lengths {
        if {$fanout <= $count} {
            if {$previous eq {}} {
                return [expr {$wire_cap * $length}]
            }
            lassign $previous low low_length
            set share [expr {double($fanout - $low) / ($count - $low)}]
            return [expr {$wire_cap * ($low_length + $share * ($length - $low_length))}]
        }
        set previous [list $count $length]
    }
    expr {$wire_cap * ($length + $wire_slope * ($fanout - $count))}
}

#-------------------------------------------------------------------------------
# SPICE
#-------------------------------------------------------------------------------

# SPICE node of a Verilog bit: count[4] becomes count_4
proc gates::spice_name {net} {
    regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] {}} $net] _ name
    return $name
}

# Resolves aliases to one representative net each. A port always represents
# its group, and two ports in one group are refused.
proc gates::resolve {design} {
    set ports [dict get $design ports]
    set parent [dict create]
    foreach net [dict get $design nets] {
        dict set parent $net $net
    }
    foreach alias [dict get $design aliases] {
        foreach net $alias {
            if {![dict exists $parent $net]} {
                error "gates: assign uses the undeclared net $net"
            }
        }
        set roots [lmap net $alias {
            while {[dict get $parent $net] ne $net} {
                set net [dict get $parent $net]
            }
            set net
        }]
        lassign $roots left right
        if {$left eq $right} {
            continue
        }
        if {$left in $ports && $right in $ports} {
            error "gates: assign joins the ports $left and $right"
        }
        if {$left in $ports} {
            dict set parent $right $left
        } else {
            dict set parent $left $right
        }
    }
    set map [dict create]
    foreach net [dict keys $parent] {
        set root $net
        while {[dict get $parent $root] ne $root} {
            set root [dict get $parent $root]
        }
        dict set map $net $root
    }
    return $map
}

proc gates::to_spice {design kit source} {
    variable supplies
    set module [dict get $design name]
    set ports [dict get $design ports]
    set map [resolve $design]

    # node names must stay distinct, and SPICE ignores case
    set nodes [dict create]
    foreach net [dict keys $map] {
        set node [spice_name [dict get $map $net]]
        set key [string tolower $node]
        if {$key in {vdd vss 0 gnd}} {
            error "gates: net $net would short a supply"
        }
        if {[dict exists $nodes $key] && [dict get $nodes $key] ne [dict get $map $net]} {
            error "gates: nets [dict get $nodes $key] and [dict get $map $net] both become node $node"
        }
        dict set nodes $key [dict get $map $net]
    }

    set lines [list \
        "* $module  generated by ctrl_netlist.tcl from [file tail $source], not to be edited" \
        "" \
        ".subckt $module [join [lmap port $ports {spice_name $port}] { }] vdd vss"]
    set names [dict create]
    set pin_count [dict create]
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        if {![dict exists $kit $cell]} {
            error "gates: cell $cell of instance $name is not in the kit netlist"
        }
        set element "x[spice_name $name]"
        if {[dict exists $names [string tolower $element]]} {
            error "gates: two instances become $element"
        }
        dict set names [string tolower $element] 1
        set used [dict create]
        set connections {}
        foreach port [dict get $kit $cell] {
            if {[dict exists $supplies $port]} {
                lappend connections [dict get $supplies $port]
                continue
            }
            if {![dict exists $pins $port]} {
                error "gates: pin $port of instance $name ($cell) is not connected"
            }
            set net [dict get $pins $port]
            if {![dict exists $map $net]} {
                error "gates: instance $name uses the undeclared net $net"
            }
            lappend connections [spice_name [dict get $map $net]]
            dict set used $port 1
        }
        dict for {pin net} $pins {
            if {![dict exists $used $pin]} {
                error "gates: $cell has no pin $pin (instance $name)"
            }
        }
        lappend lines "$element [join $connections { }] $cell"
        foreach node $connections {
            dict incr pin_count $node
        }
    }

    # One pin on a net drives it. A port counts one pin outside the module.
    lappend lines ""
    foreach node [lsort [dict keys $pin_count]] {
        if {$node in {vdd vss}} {
            continue
        }
        set fanout [dict get $pin_count $node]
        if {$node ni [lmap port $ports {spice_name $port}]} {
            incr fanout -1
        }
        lappend lines [format "xwire_%s %s vss cparasitic c=%.2ff" $node $node [wire_load $fanout]]
    }
    lappend lines ".ends $module" ""
    join $lines "\n"
}

#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh ctrl_netlist.tcl GATES.v KIT.spice OUTPUT.spice"
        exit 2
    }
    lassign $argv verilog kit_path output
    if {[catch {
        set text [gates::to_spice [gates::parse_verilog $verilog] [gates::read_kit $kit_path] $verilog]
    } message]} {
        puts stderr $message
        exit 1
    }

    # written whole or not at all, so make never keeps a partial netlist
    set partial $output.partial
    bench::write_file $partial $text
    file rename -force $partial $output
}
