Dantrap noise testbench: one switch held on, bias feed and 50 ohm ports
*-------------------------------------------------------------------------------
* noise.sp  Switch, feed and source noise against 4kTR
*-------------------------------------------------------------------------------

.param vbias    = {vdd/6}
.param dv       = 5m

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse
.options rshunt=1e11

.include $ROOT/cells/core.spice
.include $ROOT/cells/bias.spice

*-------------------------------------------------------------------------------
* Path 0 held on between the ports
*-------------------------------------------------------------------------------

vsup        vdd         0           {vdd}
vrf         rf_src      0           dc 0  ac 1
rrf         rf_src      rf_port     50
crf         rf_port     rf_in       1n
rload       rf_out      0           50

xbias       rf_in       vdd         0             bias
xcore       rf_in       rf_out      0 vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

* Probe currents for the transfers, silent in the noise run
iswitch     xcore.t0    rf_in       dc 0  ac 0
ifeed       0           rf_in       dc 0  ac 0

*-------------------------------------------------------------------------------
* Copies for the switch resistance and the feed admittance
*-------------------------------------------------------------------------------

* The driver testbench's method: the switch held on with its terminals dv
* apart around the bias
vin_on      rf_on       0           {vbias+dv}
vt_on       xcore_on.t0 0           {vbias}
rterm_on    out_on      0           50
xcore_on    rf_on       out_on      0 vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

vfeed       feed_pin    0           dc {vbias} ac 0
xbias_y     feed_pin    vdd         0             bias

*-------------------------------------------------------------------------------
* Analyses
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option numdgt=8

op
let ron = (v(rf_on)-v(xcore_on.t0))/(-i(vin_on))
let bias = v(rf_in)
echo ron_ohm = $&ron
echo bias_v = $&bias

* Densities and each device's part at 1.5 fs for both fs
noise v(rf_out) vrf lin 2 150e6 375e6 1
setplot previous
wrdata noise_parts.dat all

* Transfers from the source, the switch and the feed node to the load, each
* at 150 and 375 MHz
alter vrf acmag = 0
foreach probe vrf iswitch ifeed
  alter $probe acmag = 1
  ac lin 1 150e6 150e6
  let value = mag(v(rf_out))
  echo transfer_{$probe}_fs100 = $&value
  ac lin 1 375e6 375e6
  let value = mag(v(rf_out))
  echo transfer_{$probe}_fs250 = $&value
  alter $probe acmag = 0
end

* Real part of the feed's admittance
alter vfeed acmag = 1
ac lin 1 150e6 150e6
let value = real(-i(vfeed))
echo conductance_feed_fs100 = $&value
ac lin 1 375e6 375e6
let value = real(-i(vfeed))
echo conductance_feed_fs250 = $&value
.endc

.end
