Dantrap jitter testbench: divider output stage
*-------------------------------------------------------------------------------
* noise_divider.sp  Noise and slew of the counter's q output inverter
*-------------------------------------------------------------------------------

.param f8       = 2e9
.param edge     = 40p

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse
.options rshunt=1e11

.include $ROOT/cells/clock_buffer.spice
.include $ROOT/cells/tspc_dff.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/pulse_shaper.spice

vsup        vdd         0           {vdd}

*-------------------------------------------------------------------------------
* Edge: the counter clocked through the clock buffer after reset
*-------------------------------------------------------------------------------

vclk        clk_src     0           pulse(0 {vdd} 0.2n {edge} {edge} {0.5/f8-edge} {1/f8})
rclk        clk_src     clk         50
vrst        rst_n       0           pwl(0 0 1.9n 0 1.94n {vdd})
xbuf_edge   clk         clk_buf     vdd         0           clock_buffer
xdiv_edge   clk_buf     rst_n vdd  q0e q1e q2e q3e qb0e qb1e qb2e qb3e  cke  vdd  0  divider

* q0 drives the leading edge of one shaper and the trailing edge of another
xsha_edge   q0e         qb1e        0           sha_e       vdd         0  pulse_shaper
xshb_edge   qb3e        q0e         0           shb_e       vdd         0  pulse_shaper

*-------------------------------------------------------------------------------
* Noise: q0 held near its threshold by its inverter's input and qb0
*-------------------------------------------------------------------------------

* qb0 follows the held input, which keeps the cross-coupled pair from
* latching q0 and leaves its q0 half switching at the same point.
xdiv_noise  0           vdd vdd  q0n q1n q2n q3n qb0n qb1n qb2n qb3n  ckn  vdd  0  divider
vhold       xdiv_noise.m0  0        dc {vdd/2}  ac 1
ebar        qb0n        0           xdiv_noise.m0  0        1
xsha_noise  q0n         0           0           sha_n       vdd         0  pulse_shaper
xshb_noise  0           q0n         0           shb_n       vdd         0  pulse_shaper

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option numdgt=8

* Slew where the first rising q0 edge after reset crosses half the supply
tran 0.2p 6n 0 1p
let half = 0.5*v(vdd)[0]
meas tran t_cross when v(q0e)=$&half rise=1
let slope = deriv(v(q0e))
meas tran slew find slope at=$&t_cross
echo slew_divider = $&slew
echo swing_divider = $&half
set half_value = $&half

* Density with the output held at the same point
dc vhold 0 1.4 0.5m
meas dc trip when v(q0n)=$half_value
alter vhold dc = $&trip
op
let held = v(q0n)
echo held_divider = $&held
noise v(q0n) vhold dec 20 10e6 1e12
setplot previous
wrdata density_divider.dat onoise_spectrum
.endc

.end
