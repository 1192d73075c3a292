Dantrap core testbench: capacitance on rf_in with every switch open
*-------------------------------------------------------------------------------
* core.sp  Capacitance on rf_in with every switch open
*-------------------------------------------------------------------------------

.param vbias    = {vdd/6}
.param fmeas    = 375e6

* Every top plate floats while its switch is open. The shunt gives each node
* a path to ground too weak to show in the figure.
.options rshunt=1e11

*-------------------------------------------------------------------------------
* Core with every phase held low
*-------------------------------------------------------------------------------

vsup        vdd       0         {vdd}
vin         rf_in     0         dc {vbias} ac 1
rload       rf_out    0         50

xcore       rf_in     rf_out    vdd vdd vdd vdd vdd vdd vdd vdd  vdd  0  core

*-------------------------------------------------------------------------------
* Measurement
*-------------------------------------------------------------------------------

.control
set num_threads=1
save i(vin)
ac lin 1 375e6 375e6
let cin      = imag(-i(vin))/(2*pi*375e6)*1e12
echo cin_pf = $&cin
.endc

.end
