Dantrap start-up bench: whole circuit with ctrl from reset to ready, fs = 250 MHz

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

* No tone: -300 dBm is below a femtovolt, so the port only biases rf_in
.param fs        = 250e6
.param code      = 8
.param tone_dbm  = -300
.param tone_freq = {fs}
.param tone_phase= 0
.param pass_dbm  = -300
.param pass_freq = {1.5*fs}
.param stop      = 90n

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch.spice
.include $ROOT/cells/dantrap.spice
.include $ROOT/benches/fixture.spice

xdut     rf_in rf_out clk8 rst_n enable trim0 trim1 trim2 trim3 ready vdd 0 dantrap

.tran 2p {stop} 0 10p

.control
save v(rst_n) v(ready) v(xdut.bypass) v(xdut.ctrl_clk)
+ v(xdut.xnotch.xcore.g0) v(xdut.xnotch.xcore.g1) v(xdut.xnotch.xcore.g2) v(xdut.xnotch.xcore.g3)
+ v(xdut.xnotch.xcore.g4) v(xdut.xnotch.xcore.g5) v(xdut.xnotch.xcore.g6) v(xdut.xnotch.xcore.g7)
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(rst_n) v(ready) v(xdut.bypass) v(xdut.ctrl_clk) v(xdut.xnotch.xcore.g0) v(xdut.xnotch.xcore.g1) v(xdut.xnotch.xcore.g2) v(xdut.xnotch.xcore.g3) v(xdut.xnotch.xcore.g4) v(xdut.xnotch.xcore.g5) v(xdut.xnotch.xcore.g6) v(xdut.xnotch.xcore.g7)
.endc

.end
