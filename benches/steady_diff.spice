*-------------------------------------------------------------------------------
* steady_diff.spice  Differential notch with the settled sequencer outputs
*-------------------------------------------------------------------------------

* bypass is held at its level after ready
vbypass  bypass_source 0 0
rbypass  bypass_source bypass 1k

xdut     in_p in_n out_p out_n clk8 rst_n enable bypass trim0 trim1 trim2 trim3 ctrl_clk vdd 0 notch_diff
