Dantrap topology study: one set of sixteen switches, output plates split

*-------------------------------------------------------------------------------
* one_set.sp  One set of sixteen switches in the differential fixture
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

.param fs          = 100e6
.param code        = 8
.param tone_dbm    = -20
.param tone_freq   = {fs}
.param tone_phase  = 0
.param pass_dbm    = -20
.param pass_freq   = {1.5*fs}
.param second_dbm  = -20
.param second_freq = {2*fs}
.param settle      = 60n
.param window      = {2/fs}

*-------------------------------------------------------------------------------
* Cells
*-------------------------------------------------------------------------------

.include $ROOT/cells/tspc_dff.spice
.include $ROOT/cells/clock_buffer.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/pulse_shaper.spice
.include $ROOT/cells/gate_driver_diff.spice
.include $ROOT/cells/bias_diff.spice
.include $ROOT/cells/notch_diff.spice
.include $ROOT/sweeps/topology/one_set.spice

*-------------------------------------------------------------------------------
* Fixture
*-------------------------------------------------------------------------------

.include $ROOT/benches/fixture_diff.spice
.include $ROOT/benches/steady_diff.spice

.tran 2p {settle+window} {settle-1n} 10p

.control
save v(load_p) v(load_n) v(port_p) v(port_n) v(src_p) v(src_n) i(vsupply)
+ v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gp3)
+ v(xdut.xcore.gp4) v(xdut.xcore.gp5) v(xdut.xcore.gp6) v(xdut.xcore.gp7)
set wr_singlescale
set wr_vecnames
run
let out_d = v(load_p) - v(load_n)
let port_d = v(port_p) - v(port_n)
let src_d = v(src_p) - v(src_n)
let gate0 = v(xdut.xcore.gp0)
let gate1 = v(xdut.xcore.gp1)
let gate2 = v(xdut.xcore.gp2)
let gate3 = v(xdut.xcore.gp3)
let gate4 = v(xdut.xcore.gp4)
let gate5 = v(xdut.xcore.gp5)
let gate6 = v(xdut.xcore.gp6)
let gate7 = v(xdut.xcore.gp7)
wrdata phase0.dat out_d port_d src_d i(vsupply) gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
alterparam tone_phase = 180
reset
run
let out_d = v(load_p) - v(load_n)
let port_d = v(port_p) - v(port_n)
let src_d = v(src_p) - v(src_n)
let gate0 = v(xdut.xcore.gp0)
let gate1 = v(xdut.xcore.gp1)
let gate2 = v(xdut.xcore.gp2)
let gate3 = v(xdut.xcore.gp3)
let gate4 = v(xdut.xcore.gp4)
let gate5 = v(xdut.xcore.gp5)
let gate6 = v(xdut.xcore.gp6)
let gate7 = v(xdut.xcore.gp7)
wrdata phase180.dat out_d port_d src_d i(vsupply) gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
.endc

.end
