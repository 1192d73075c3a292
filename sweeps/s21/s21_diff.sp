Dantrap S21 sweep bench: differential whole circuit, up to five tones a run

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
.param second_dbm  = -30
.param second_freq = {9*fs/8}
.param extra_dbm   = -30
.param extra1_freq = {10*fs/8}
.param extra2_freq = {11*fs/8}
.param extra1_on   = 1
.param extra2_on   = 1
.param pair        = 1
.param settle      = 60n
.param window      = {8/fs}

.csparam pair = {pair}

*-------------------------------------------------------------------------------
* Design and fixture
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice
.include $ROOT/cells/notch_diff.spice
.include $ROOT/benches/fixture_diff.spice
.include $ROOT/benches/steady_diff.spice

*-------------------------------------------------------------------------------
* Further tones at both ports
*-------------------------------------------------------------------------------

* The fixture's source chains cannot be extended, so the further tones drive
* each port node as a current of v(ext)/50, which behind the 50 ohm source
* resistor equals v(ext) in series with that line's sources. Each line
* carries half the open-circuit voltage of the 100 ohm differential source.
.param extra_peak = {sqrt(0.2*pow(10, extra_dbm/10))}

vextra1_p  ext_p   ext1_p  sin(0 {extra1_on*extra_peak} {extra1_freq} 0 0 0)
vextra2_p  ext1_p  0       sin(0 {extra2_on*extra_peak} {extra2_freq} 0 0 0)
gextra_p   0       port_p  ext_p  0  {1/50}

vextra1_n  ext_n   ext1_n  sin(0 {-extra1_on*extra_peak} {extra1_freq} 0 0 0)
vextra2_n  ext1_n  0       sin(0 {-extra2_on*extra_peak} {extra2_freq} 0 0 0)
gextra_n   0       port_n  ext_n  0  {1/50}

.tran 2p {settle+window} {settle-1n} 10p

.control
save v(load_p) v(load_n) v(src_p) v(src_n) v(ext_p) v(ext_n)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
+ v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
set wr_singlescale
set wr_vecnames
run
let out_d = v(load_p) - v(load_n)
let src_all = v(src_p) - v(src_n) + v(ext_p) - v(ext_n)
wrdata phase0.dat out_d src_all v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)

* A tone at a whole multiple of fs shares its bin with the clock lines, so
* such a run is repeated with that tone alone turned by 180 degrees
if pair > 0
  alterparam tone_phase = 180
  reset
  run
  let out_d = v(load_p) - v(load_n)
  let src_all = v(src_p) - v(src_n) + v(ext_p) - v(ext_n)
  wrdata phase180.dat out_d src_all v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
end
.endc

.end
