#-------------------------------------------------------------------------------
# test_core_netlist.tcl  Joined fingers and named nets of the extracted core
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts core_netlist.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_core_netlist_[pid]]
file mkdir $work

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Elements of a parsed text, with instances expanded
proc flat {text} {
    core_netlist::devices [core_netlist::parse [core_netlist::lines $text]]
}

proc mos_of {elements gate} {
    foreach element $elements {
        if {[dict get $element kind] eq "mos" && [lindex [dict get $element nets] 1] eq $gate} {
            return $element
        }
    }
    error "no MOS gated by $gate"
}

proc size {element key} {
    dict get $element sizes $key
}

#-------------------------------------------------------------------------------
# Netlists
#-------------------------------------------------------------------------------

# Two paths of a core as Magic writes it: each PCell a subcircuit of its own
# fingers, the top cell wiring them, and the nets of the phase lines and top
# plates unnamed. The second finger of each switch is written with drain and
# source swapped, with other areas and perimeters than the first.
set switch_cell {
.subckt sg13_lv_nmos_AAA a b c d e sub
X0 a b c sub sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.13u
X1 c e d sub sg13_lv_nmos ad=3p pd=10u as=6p ps=14u w=5u l=0.13u
C0 b c 1f
C1 a a 7f
.ends
}

proc core_text {switch_cell} {
    string cat $switch_cell {
.subckt core rf_in rf_out gb0 gb1 vdd vss
Xsw0 m2_10# m2_11# rf_in m2_10# m2_11# vss sg13_lv_nmos_AAA
Xsw1 m2_20# m2_21# rf_in m2_20# m2_21# vss sg13_lv_nmos_AAA
X2 m2_11# gb0 vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=7u l=0.13u
X3 m2_11# gb0 vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=7u l=0.13u
X4 m2_21# gb1 vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=7u l=0.13u
X5 vss gb1 m2_21# vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=7u l=0.13u
X6 m2_10# rf_out cap_cmim l=27.83u w=27.83u
X7 m2_20# rf_out cap_cmim l=27.83u w=27.83u
C0 m2_11# vss 2.5f $ **FLOATING
C1 vss m2_11# 0.5f
C2 rf_in rf_out 1e-15
.ends
}
}

set schematic {
.subckt core rf_in rf_out gb0 gb1 vdd vss
xsw0 rf_in g0 t0 vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends core
}

#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

test number-suffixes {SPICE suffixes scale by their powers of ten} -body {
    lmap text {0.95p 5.38u 2e-15 3MEG 2.5f 7} {format %.4g [core_netlist::number $text]}
} -result {9.5e-13 5.38e-06 2e-15 3e+06 2.5e-15 7}

test number-garbled {A value that is not a number fails} -body {
    core_netlist::number 1.2.3u
} -returnCodes error -match glob -result {*not a number*}

test continuation-lines {Continuation lines are joined and comments dropped} -body {
    core_netlist::lines "* title\nX1 a b\n+ c d model w=1u \$ note\n\nC1 a 0 1f"
} -result {{X1 a b c d model w=1u} {C1 a 0 1f}}

test flatten-instances {Instances are expanded onto their parents' nets} -body {
    set elements [flat [core_text $switch_cell]]
    llength [lsearch -all -index 1 [lmap element $elements {
        list [dict get $element kind] [dict get $element nets]
    }] {m2_10# m2_11# rf_in vss}]
} -result 1

#-------------------------------------------------------------------------------
# Fingers and capacitors
#-------------------------------------------------------------------------------

test fingers-joined {Parallel fingers become one device with their sums} -body {
    set elements [core_netlist::join_fingers [flat [core_text $switch_cell]]]
    set switch [mos_of $elements m2_11#]
    list [dict get $switch nets] {*}[lmap key {w ng ad as pd ps} {format %.4g [size $switch $key]}]
} -result {{m2_10# m2_11# rf_in vss} 1e-05 2 7e-12 5e-12 2e-05 1.8e-05}

test fingers-swapped-side {Areas of a finger written the other way round go to the side they lie on} -body {
    # The first finger's drain is the top plate (1p), the second's source (6p).
    # Added as written, the drain would read 4p and the source 8p.
    set elements [core_netlist::join_fingers [flat [core_text $switch_cell]]]
    set switch [mos_of $elements m2_21#]
    lmap key {ad as pd ps} {format %.4g [size $switch $key]}
} -result {7e-12 5e-12 2e-05 1.8e-05}

test fingers-kept-apart {Devices of other models or gates stay apart} -body {
    set elements [core_netlist::join_fingers [flat [core_text $switch_cell]]]
    llength [lsearch -all -index 0 [lmap element $elements {dict get $element kind}] mos]
} -result 6

test capacitors-joined {Capacitors on the same two nets add up, and one on a single net is dropped} -body {
    set elements [core_netlist::join_capacitors [flat [core_text $switch_cell]]]
    lsort [lmap element $elements {
        if {[dict get $element kind] ne "c"} continue
        list [dict get $element nets] [dict get $element value]
    }]
} -result {{{m2_11# rf_in} 1f} {{m2_11# vss} 3f} {{m2_21# rf_in} 1f} {{rf_in rf_out} 1f}}

#-------------------------------------------------------------------------------
# Net names
#-------------------------------------------------------------------------------

test phase-names {Phase lines and top plates take their names from the ports that drive them} -body {
    set core_netlist::paths 2
    set elements [core_netlist::join_fingers [flat [core_text $switch_cell]]]
    set names [core_netlist::phase_names $elements]
    set core_netlist::paths 8
    set names
} -result {m2_11# g0 m2_10# t0 m2_21# g1 m2_20# t1}

test phase-names-missing {A port that drives no phase line fails} -body {
    set core_netlist::paths 3
    set elements [core_netlist::join_fingers [flat [core_text $switch_cell]]]
    catch {core_netlist::phase_names $elements} message
    set core_netlist::paths 8
    set message
} -match glob -result {*the last stage output of gb2 is 0 nets*}

test rename-collision {A name already taken by another net fails} -body {
    set elements [flat [core_text $switch_cell]]
    core_netlist::rename $elements {m2_11# rf_in}
} -returnCodes error -match glob -result {*already exists*}

#-------------------------------------------------------------------------------
# Whole conversion
#-------------------------------------------------------------------------------

test convert-netlist {The written core has the schematic's ports, joined switches and named nets} -body {
    set core_netlist::paths 2
    set magic [write_file magic.spice [core_text $switch_cell]]
    set source [write_file schematic.spice $schematic]
    set text [core_netlist::convert $magic $source]
    set core_netlist::paths 8
    list [lindex [split $text "\n"] 1] \
        [regexp -line {^X\d+ t0 g0 rf_in vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=7p as=5p pd=20u ps=18u pre_layout=0$} $text] \
        [regexp -line {^X\d+ t1 rf_out cap_cmim} $text] [lindex [split $text "\n"] end]
} -result {{.subckt core rf_in rf_out gb0 gb1 vdd vss} 1 1 {.ends core}}

test convert-missing-file {A missing netlist fails} -body {
    core_netlist::convert [file join $work none.spice] [file join $work none.spice]
} -returnCodes error -match glob -result {*cannot read*}

test convert-garbled-line {A line that is no device fails} -body {
    set path [write_file garbled.spice "R1 a b 10\n"]
    core_netlist::parse [core_netlist::lines [core_netlist::read_file $path]]
} -returnCodes error -match glob -result {*line not understood*}

test convert-unknown-parameter {A MOS parameter that the joining does not add up fails} -body {
    flat "X1 a b c d sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u m=2\n"
} -returnCodes error -match glob -result {*unexpected parameter 'm'*}

test convert-no-ends {A subcircuit with no .ends fails} -body {
    flat ".subckt core a b\nC1 a b 1f\n"
} -returnCodes error -match glob -result {*has no .ends*}

test convert-missing-port {A schematic port on no device fails} -body {
    set core_netlist::paths 2
    set magic [write_file magic_port.spice [core_text $switch_cell]]
    set source [write_file schematic_port.spice ".subckt core rf_in rf_out gb0 gb1 vdd vss bypass\n.ends\n"]
    catch {core_netlist::convert $magic $source} message
    set core_netlist::paths 8
    set message
} -match glob -result {*port bypass is on no device*}

file delete -force $work
cleanupTests
