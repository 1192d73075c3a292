Dantrap jitter testbench: gate driver and last stage
*-------------------------------------------------------------------------------
* noise_driver.sp  Noise and slew of the gate driver and switch gate
*-------------------------------------------------------------------------------

.param fs       = 250e6
.param edge     = 40p

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse
.options rshunt=1e11

.include $ROOT/cells/gate_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/bias.spice

vsup        vdd         0           {vdd}

*-------------------------------------------------------------------------------
* Edge: one phase pulse through the driver to path 0 in its RF setting
*-------------------------------------------------------------------------------

vph         ph_src      0           pulse(0 {vdd} 0.5n {edge} {edge} {1/(8*fs)-edge} {1/fs})
rph         ph_src      ph          1k
xdrv_edge   ph          0           gb_edge     vdd         0           gate_driver
rrf_edge    0           in_edge     50
rload_edge  out_edge    0           50
xbias_edge  in_edge     vdd         0           bias
xcore_edge  in_edge     out_edge    gb_edge vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

*-------------------------------------------------------------------------------
* Noise of the driver's output inverter, its input held
*-------------------------------------------------------------------------------

xdrv_nd     0           0           gb_nd       vdd         0           gate_driver
vhold       xdrv_nd.mid 0           dc {vdd/2}  ac 1
rrf_nd      0           in_nd       50
rload_nd    out_nd      0           50
xbias_nd    in_nd       vdd         0           bias
xcore_nd    in_nd       out_nd      gb_nd vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

*-------------------------------------------------------------------------------
* Noise of the last stage at the switch gate, its input held
*-------------------------------------------------------------------------------

vhold_last  gb_nl       0           dc {vdd/2}  ac 1
rrf_nl      0           in_nl       50
rload_nl    out_nl      0           50
xbias_nl    in_nl       vdd         0           bias
xcore_nl    in_nl       out_nl      gb_nl vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option numdgt=8

* Slews where the falling driver output and rising switch gate cross half
* the supply
tran 0.2p 1.5n 0 1p
let half = 0.5*v(vdd)[0]
meas tran t_driver when v(gb_edge)=$&half fall=1
meas tran t_last when v(xcore_edge.g0)=$&half rise=1
let slope_driver = -deriv(v(gb_edge))
let slope_last = deriv(v(xcore_edge.g0))
meas tran rate_driver find slope_driver at=$&t_driver
meas tran rate_last find slope_last at=$&t_last
echo slew_driver = $&rate_driver
echo swing_driver = $&half
echo slew_last = $&rate_last
echo swing_last = $&half
set half_value = $&half

* Densities with each output held at the same point
dc vhold 0 1.4 0.5m
meas dc trip_driver when v(gb_nd)=$half_value
set trip_driver_value = $&trip_driver
dc vhold_last 0 1.4 0.5m
meas dc trip_last when v(xcore_nl.g0)=$half_value
alter vhold dc = $trip_driver_value
alter vhold_last dc = $&trip_last
op
let held_driver = v(gb_nd)
let held_last = v(xcore_nl.g0)
echo held_driver = $&held_driver
echo held_last = $&held_last
noise v(gb_nd) vhold dec 20 10e6 1e12
setplot previous
wrdata density_driver.dat onoise_spectrum
noise v(xcore_nl.g0) vhold_last dec 20 10e6 1e12
setplot previous
wrdata density_last.dat onoise_spectrum
.endc

.end
