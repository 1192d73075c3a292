Dantrap differential start-up bench: whole circuit with ctrl from reset to ready, fs = 250 MHz

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

* No tone at fs or 2 fs: -300 dBm is below a femtovolt. The passband tone at
* 1.5 fs reads the loss in bypass during ctrl's wait.
.param fs          = 250e6
.param code        = 8
.param tone_dbm    = -300
.param tone_freq   = {fs}
.param tone_phase  = 0
.param pass_dbm    = -20
.param pass_freq   = {1.5*fs}
.param second_dbm  = -300
.param second_freq = {2*fs}
.param stop        = 90n

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch_diff.spice
.include $ROOT/cells/dantrap_diff.spice
.include $ROOT/benches/fixture_diff.spice

xdut     in_p in_n out_p out_n clk8 rst_n enable trim0 trim1 trim2 trim3 ready vdd 0 dantrap_diff

.tran 2p {stop} 0 10p

.control
save v(rst_n) v(ready) v(xdut.bypass) v(load_p) v(load_n) v(src_p) v(src_n)
+ v(xdut.xnotch.xcore.g0) v(xdut.xnotch.xcore.g1) v(xdut.xnotch.xcore.g2) v(xdut.xnotch.xcore.g3)
+ v(xdut.xnotch.xcore.g4) v(xdut.xnotch.xcore.g5) v(xdut.xnotch.xcore.g6) v(xdut.xnotch.xcore.g7)
set wr_singlescale
set wr_vecnames
run
let out_d = v(load_p) - v(load_n)
let src_d = v(src_p) - v(src_n)
wrdata startup.dat v(rst_n) v(ready) v(xdut.bypass) out_d src_d v(xdut.xnotch.xcore.g0) v(xdut.xnotch.xcore.g1) v(xdut.xnotch.xcore.g2) v(xdut.xnotch.xcore.g3) v(xdut.xnotch.xcore.g4) v(xdut.xnotch.xcore.g5) v(xdut.xnotch.xcore.g6) v(xdut.xnotch.xcore.g7)
.endc

.end
