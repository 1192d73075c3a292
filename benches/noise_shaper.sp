Dantrap jitter testbench: pulse shaper leading edge
*-------------------------------------------------------------------------------
* noise_shaper.sp  Noise and slew of the starved ramp at code 0
*-------------------------------------------------------------------------------

.param fs       = 250e6
.param edge     = 40p

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse
.options rshunt=1e11

.include $ROOT/cells/pulse_shaper.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/gate_driver.spice

vsup        vdd         0           {vdd}

*-------------------------------------------------------------------------------
* Edge: a rises through a small inverter's output resistance, code 0
*-------------------------------------------------------------------------------

va          a_src       0           pulse(0 {vdd} 0.5n {edge} {edge} {1/(8*fs)} {1/fs})
ra          a_src       a_edge      1k
xdac_edge   0 0 0 0     nbias_edge  vdd         0           trim_dac
xsh_edge    a_edge      0           nbias_edge  out_edge    vdd         0  pulse_shaper
xdrv_edge   out_edge    0           gb_edge     vdd         0           gate_driver

*-------------------------------------------------------------------------------
* Noise: the ramp held at the trip point through a choke, a high
*-------------------------------------------------------------------------------

* The choke sets the operating point and is an open circuit at the
* frequencies that matter, so the ramp node keeps only its capacitance and
* the starved stack's output resistance.
xdac_noise  0 0 0 0     nbias_noise vdd         0           trim_dac
xsh_noise   vdd         0           nbias_noise out_noise   vdd         0  pulse_shaper
xdrv_noise  out_noise   0           gb_noise    vdd         0           gate_driver
vhold       ramp_hold   0           dc {vdd/2}  ac 1
lhold       ramp_hold   xsh_noise.ramp  1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option numdgt=8

* Trip point of the ramp
dc vhold 0 1.4 0.5m
let half = 0.5*v(vdd)[0]
meas dc trip when v(xsh_noise.late_a)=$&half
set trip_value = $&trip
set half_value = $&half

* Slew where the falling ramp crosses it
tran 0.2p 1.5n 0 1p
meas tran t_cross when v(xsh_edge.ramp)=$trip_value fall=1
let slope = -deriv(v(xsh_edge.ramp))
meas tran slew find slope at=$&t_cross
let swing = v(vdd)[0]-$trip_value
echo slew_shaper = $&slew
echo swing_shaper = $&swing

* Density at the trip point
alter vhold dc = $trip_value
op
let held = v(xsh_noise.late_a)
echo held_shaper = $&held
noise v(xsh_noise.ramp) vhold dec 20 10e6 1e12
setplot previous
wrdata density_shaper.dat onoise_spectrum
.endc

.end
