Dantrap jitter testbench: clock buffer output stage
*-------------------------------------------------------------------------------
* noise_clock.sp  Noise and slew of the clock buffer's last inverter
*-------------------------------------------------------------------------------

.param f8       = 2e9
.param edge     = 40p

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse
.options rshunt=1e11

.include $ROOT/cells/clock_buffer.spice
.include $ROOT/cells/tspc_dff.spice
.include $ROOT/cells/divider.spice

vsup        vdd         0           {vdd}

*-------------------------------------------------------------------------------
* Edge: clk8 through 50 ohm, the divider as load
*-------------------------------------------------------------------------------

vclk        clk_src     0           pulse(0 {vdd} 0.2n {edge} {edge} {0.5/f8-edge} {1/f8})
rclk        clk_src     clk         50
xbuf_edge   clk         clk_edge    vdd         0           clock_buffer
xdiv_edge   clk_edge    0 vdd  q0e q1e q2e q3e qb0e qb1e qb2e qb3e  cke  vdd  0  divider

*-------------------------------------------------------------------------------
* Noise: the last inverter's input held near its threshold
*-------------------------------------------------------------------------------

xbuf_noise  0           clk_noise   vdd         0           clock_buffer
vhold       xbuf_noise.n3  0        dc {vdd/2}  ac 1
xdiv_noise  clk_noise   0 vdd  q0n q1n q2n q3n qb0n qb1n qb2n qb3n  ckn  vdd  0  divider

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option numdgt=8

* Slew where the rising edge crosses half the supply
tran 0.2p 2n 0 1p
let half = 0.5*v(vdd)[0]
meas tran t_cross when v(clk_edge)=$&half rise=2
let slope = deriv(v(clk_edge))
meas tran slew find slope at=$&t_cross
echo slew_clock = $&slew
echo swing_clock = $&half
set half_value = $&half

* Density with the output held at the same point
dc vhold 0 1.4 0.5m
meas dc trip when v(clk_noise)=$half_value
alter vhold dc = $&trip
op
let held = v(clk_noise)
echo held_clock = $&held
noise v(clk_noise) vhold dec 20 10e6 1e12
setplot previous
wrdata density_clock.dat onoise_spectrum
.endc

.end
