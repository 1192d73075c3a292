#-------------------------------------------------------------------------------
# test_ctrl_netlist.tcl  Gate-level Verilog to SPICE on known netlists
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts ctrl_netlist.tcl]
source $script

set cases [file join $here cases]
set kit [file join $cases kit_small.spice]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_gates_[pid]]
file mkdir $work

# Runs the converter as make does. Returns {exit_code output_text}.
proc convert {verilog} {
    global script kit work
    set output [file join $work [file rootname [file tail $verilog]].spice]
    file delete $output
    set code [catch {exec [info nameofexecutable] $script $verilog $kit $output 2>@1} message]
    set text {}
    if {[file exists $output]} {
        set channel [open $output r]
        set text [read $channel]
        close $channel
    }
    list $code $text
}

proc element_lines {text} {
    lsearch -all -inline -regexp [split $text "\n"] {^x_}
}

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#-------------------------------------------------------------------------------
# Known netlist
#-------------------------------------------------------------------------------

test known-ports {the subcircuit keeps the module's port order, then the supplies} -body {
    lassign [convert [file join $cases gates_small.v]] code text
    list $code [lsearch -inline -regexp [split $text "\n"] {^\.subckt}]
} -result {0 {.subckt small clk rst_n sel out vdd vss}}

test known-elements {each cell takes its pins in the kit's order, and an assign joins nets} -body {
    lassign [convert [file join $cases gates_small.v]] code text
    element_lines $text
} -result {{x_1_ _0_ state_0 vdd vss tk_inv} {x_2_ state_0 clk _0_ rst_n vdd vss tk_dff} {x_3_ out state_0 _0_ sel vdd vss tk_mux}}

test known-wires {every net gets a wire load by its fanout} -body {
    lassign [convert [file join $cases gates_small.v]] code text
    lsearch -all -inline -regexp [split $text "\n"] {^xwire_}
} -result {{xwire__0_ _0_ vss cparasitic c=1.45f} {xwire_clk clk vss cparasitic c=0.64f} {xwire_out out vss cparasitic c=0.64f} {xwire_rst_n rst_n vss cparasitic c=0.64f} {xwire_sel sel vss cparasitic c=0.64f} {xwire_state_0 state_0 vss cparasitic c=1.45f}}

test known-kit-order {the kit's port order is read from its .subckt lines, continuations too} -body {
    gates::read_kit $kit
} -result {tk_inv {Y A VDD VSS} tk_dff {Q CLK D RESET_B VDD VSS} tk_mux {X A0 A1 S VDD VSS}}

test real-kit-flip-flop {the kit's reset flip-flop has Q first and its supplies last} -body {
    set cells [gates::read_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    dict get $cells sg13g2_dfrbpq_1
} -result {Q CLK D RESET_B VDD VSS}

#-------------------------------------------------------------------------------
# Wire-load model
#-------------------------------------------------------------------------------

test wire-table {fanouts 1 and 5 give the table's lengths at 0.1 fF/um} -body {
    list [near [gates::wire_load 1] 0.643 1e-9] [near [gates::wire_load 5] 3.856 1e-9]
} -result {1 1}

test wire-between {fanout 3 lies halfway between the table's points} -body {
    near [gates::wire_load 3] 2.2495 1e-9
} -result 1

test wire-past-table {fanout 25 follows the slope past the last point} -body {
    near [gates::wire_load 25] 18.3735 1e-9
} -result 1

#-------------------------------------------------------------------------------
# Inputs that must fail
#-------------------------------------------------------------------------------

test garbled {a netlist cut short fails and writes nothing} -body {
    convert [file join $cases gates_garbled.v]
} -result {1 {}}

test unknown-cell {a cell missing from the kit fails and writes nothing} -body {
    convert [file join $cases gates_unknown_cell.v]
} -result {1 {}}

test missing-file {a missing netlist fails} -body {
    lindex [convert [file join $cases no_such_netlist.v]] 0
} -result 1

test unconnected-pin {a kit pin left unconnected fails} -body {
    set path [write_case open_pin.v {module small(a, y);
  input a;
  output y;
  tk_mux _1_ (.A0(a), .A1(a), .X(y));
endmodule}]
    gates::to_spice [gates::parse_verilog $path] [gates::read_kit $kit] $path
} -returnCodes error -match glob -result {*pin S of instance _1_ (tk_mux) is not connected*}

test extra-pin {a pin the kit cell does not have fails} -body {
    set path [write_case extra_pin.v {module small(a, y);
  input a;
  output y;
  tk_inv _1_ (.A(a), .B(a), .Y(y));
endmodule}]
    gates::to_spice [gates::parse_verilog $path] [gates::read_kit $kit] $path
} -returnCodes error -match glob -result {*tk_inv has no pin B*}

test joined-ports {an assign between two ports fails} -body {
    set path [write_case joined_ports.v {module small(a, y, z);
  input a;
  output y;
  output z;
  tk_inv _1_ (.A(a), .Y(y));
  assign z = y;
endmodule}]
    gates::to_spice [gates::parse_verilog $path] [gates::read_kit $kit] $path
} -returnCodes error -match glob -result {*joins the ports*}

test constant {a constant on a net fails, as it needs a tie cell} -body {
    set path [write_case constant.v {module small(a, y);
  input a;
  output y;
  wire n;
  tk_inv _1_ (.A(n), .Y(y));
  assign n = 1'h0;
endmodule}]
    gates::parse_verilog $path
} -returnCodes error -match glob -result {*tie cell*}

test two-modules {a netlist that is not flat fails} -body {
    set path [write_case two_modules.v {module inner(a, y);
  input a;
  output y;
  tk_inv _1_ (.A(a), .Y(y));
endmodule
module small(a, y);
  input a;
  output y;
  inner _1_ (.a(a), .y(y));
endmodule}]
    gates::parse_verilog $path
} -returnCodes error -match glob -result {*more than one module*}

file delete -force $work
cleanupTests
