Dantrap leakage bench: whole circuit with no tone at the default code, fs = 250 MHz

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

.param fs        = 250e6
.param code      = 8
.param settle    = 60n
.param window    = {2/fs}

* Read by the fixture only, because both peaks are zeroed below
.param tone_dbm  = -20
.param tone_freq = {fs}
.param tone_phase= 0
.param pass_dbm  = -20
.param pass_freq = {1.5*fs}

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/steady.spice

* Both port sources are set to exactly zero after the fixture, where the last
* .param of a name wins. No dBm value gives a zero peak.
.param tone_peak = 0
.param pass_peak = 0

.tran 2p {settle+window} {settle-1n} 10p

.control
save v(port) v(src)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
+ v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
set wr_singlescale
set wr_vecnames
run
wrdata leakage.dat v(port) v(src) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
.endc

.end
