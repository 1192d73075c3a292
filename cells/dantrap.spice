*-------------------------------------------------------------------------------
* dantrap.spice  Dantrap macro with its sequencer
*-------------------------------------------------------------------------------

* ctrl is the sequencer in kit standard cells, synthesised from its
* SystemVerilog source by make ctrl-netlist. Only the start-up bench runs
* this macro, and the steady benches hold notch's bypass at its settled level.

.subckt dantrap rf_in rf_out clk8 rst_n enable trim0 trim1 trim2 trim3 ready vdd vss

xnotch   rf_in rf_out clk8 rst_n enable bypass trim0 trim1 trim2 trim3 ctrl_clk vdd vss   notch
xctrl    ctrl_clk rst_n enable bypass ready vdd vss                                        ctrl

.ends dantrap
