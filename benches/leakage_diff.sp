Dantrap differential leakage bench: whole circuit with no tone at the default code, fs = 250 MHz

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

.param fs          = 250e6
.param code        = 8
.param settle      = 60n
.param window      = {2/fs}

* Read by the fixture only, because every peak is zeroed below
.param tone_dbm    = -20
.param tone_freq   = {fs}
.param tone_phase  = 0
.param pass_dbm    = -20
.param pass_freq   = {1.5*fs}
.param second_dbm  = -20
.param second_freq = {2*fs}

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch_diff.spice
.include $ROOT/benches/fixture_diff.spice
.include $ROOT/benches/steady_diff.spice

* Every port source is set to exactly zero after the fixture, where the last
* .param of a name wins
.param tone_peak   = 0
.param pass_peak   = 0
.param second_peak = 0

.tran 2p {settle+window} {settle-1n} 10p

.control
save v(port_p) v(port_n) v(src_p) v(src_n)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
+ v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
set wr_singlescale
set wr_vecnames
run
let port_d = v(port_p) - v(port_n)
let port_c = 0.5 * (v(port_p) + v(port_n))
let src_d = v(src_p) - v(src_n)
wrdata leakage.dat port_d port_c src_d v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
.endc

.end
