Dantrap linearity bench: two passband tones 5 MHz apart at 1.5 fs

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

.param fs        = 100e6
.param code      = 8
.param tone_dbm  = -10
.param tone_freq = {1.5*fs+5e6}
.param tone_phase= 0
.param pass_dbm  = -10
.param pass_freq = {1.5*fs}
.param settle    = 80n
.param window    = 200n

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/steady.spice

.tran 5p {settle+window} {settle-1n} 20p

.control
save v(rf_out) v(src)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
+ v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
set wr_singlescale
set wr_vecnames
run
wrdata linearity_fs100.dat v(rf_out) v(src) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
alterparam fs = 250e6
reset
run
wrdata linearity_fs250.dat v(rf_out) v(src) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
.endc

.end
