*-------------------------------------------------------------------------------
* dantrap_diff.spice  Differential Dantrap macro with its sequencer
*-------------------------------------------------------------------------------

.subckt dantrap_diff in_p in_n out_p out_n clk8 rst_n enable trim0 trim1 trim2 trim3 ready vdd vss

xnotch   in_p in_n out_p out_n clk8 rst_n enable bypass trim0 trim1 trim2 trim3 ctrl_clk vdd vss   notch_diff
xctrl    ctrl_clk rst_n enable bypass ready vdd vss                                                  ctrl

.ends dantrap_diff
