Dantrap S21 sweep bench: single-ended whole circuit, up to five tones a run

*-------------------------------------------------------------------------------
* Run parameters
*-------------------------------------------------------------------------------

.param fs          = 100e6
.param code        = 8
.param tone_dbm    = -30
.param tone_freq   = {fs}
.param tone_phase  = 0
.param pass_dbm    = -30
.param pass_freq   = {1.5*fs}
.param extra_dbm   = -30
.param extra1_freq = {9*fs/8}
.param extra2_freq = {10*fs/8}
.param extra3_freq = {11*fs/8}
.param extra1_on   = 1
.param extra2_on   = 1
.param extra3_on   = 1
.param pair        = 1
.param settle      = 60n
.param window      = {8/fs}

.csparam pair = {pair}

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/steady.spice

*-------------------------------------------------------------------------------
* Further tones at the antenna port
*-------------------------------------------------------------------------------

* The fixture's source chain cannot be extended, so the further tones drive
* the port node as a current of v(ext)/50. Behind the 50 ohm source resistor
* that equals v(ext) in series with the fixture's sources, and the open-circuit
* source of every tone is v(src) + v(ext).
.param extra_peak = {sqrt(0.4*pow(10, extra_dbm/10))}

vextra1  ext   ext1  sin(0 {extra1_on*extra_peak} {extra1_freq} 0 0 0)
vextra2  ext1  ext2  sin(0 {extra2_on*extra_peak} {extra2_freq} 0 0 0)
vextra3  ext2  0     sin(0 {extra3_on*extra_peak} {extra3_freq} 0 0 0)
gextra   0     port  ext  0  {1/50}

.tran 2p {settle+window} {settle-1n} 10p

.control
save v(rf_out) v(src) v(ext)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
+ v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
set wr_singlescale
set wr_vecnames
run
let src_all = v(src) + v(ext)
wrdata phase0.dat v(rf_out) src_all v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)

* A tone at a whole multiple of fs shares its bin with the clock lines, so
* such a run is repeated with that tone alone turned by 180 degrees
if pair > 0
  alterparam tone_phase = 180
  reset
  run
  let src_all = v(src) + v(ext)
  wrdata phase180.dat v(rf_out) src_all v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
end
.endc

.end
