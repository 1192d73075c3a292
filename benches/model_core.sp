Dantrap model core testbench: switch conductance and node capacitances
*-------------------------------------------------------------------------------
* model_core.sp  Switch conductance and node capacitances for the model
*-------------------------------------------------------------------------------

.param vbias    = {vdd/6}
.param dv       = 5m

* Every top plate is held by a source, so the shunt only keeps the open
* switches' floating internal nodes defined.
.options rshunt=1e11

*-------------------------------------------------------------------------------
* Core and bias
*-------------------------------------------------------------------------------

vsup        vdd         0           {vdd}
vin         rf_in       0           dc {vbias+dv} ac 0
vout        rf_out      0           dc 0          ac 0

xcore       rf_in       rf_out      vdd vdd vdd vdd vdd vdd vdd vdd  vdd  0  core
xbias       rf_in       vdd         0             bias

*-------------------------------------------------------------------------------
* Top plates and gates held
*-------------------------------------------------------------------------------

* Each top plate sits 2 dv below rf_in, so the current in its source is the
* switch current alone. The gate sources overdrive the last driver stages,
* whose inputs hold them low.
vt0         xcore.t0    0           dc {vbias-dv} ac 0
vt1         xcore.t1    0           dc {vbias-dv} ac 0
vt2         xcore.t2    0           dc {vbias-dv} ac 0
vt3         xcore.t3    0           dc {vbias-dv} ac 0
vt4         xcore.t4    0           dc {vbias-dv} ac 0
vt5         xcore.t5    0           dc {vbias-dv} ac 0
vt6         xcore.t6    0           dc {vbias-dv} ac 0
vt7         xcore.t7    0           dc {vbias-dv} ac 0

vlevel      gate_level  0           dc 0
vg0         xcore.g0    gate_level  0
vg1         xcore.g1    gate_level  0
vg2         xcore.g2    gate_level  0
vg3         xcore.g3    gate_level  0
vg4         xcore.g4    gate_level  0
vg5         xcore.g5    gate_level  0
vg6         xcore.g6    gate_level  0
vg7         xcore.g7    gate_level  0

*-------------------------------------------------------------------------------
* Measurements
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Conductance of each switch against its gate level
op
let vdd_v    = v(vdd)
dc vlevel 0 $&vdd_v 0.01
wrdata conductance.dat i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vt6) i(vt7)

* Capacitances with every switch open, one node driven at a time
alter vlevel dc = 0
alter vin acmag = 1
ac lin 1 375e6 375e6
let c_in     = imag(-i(vin))/(2*pi*375e6)
echo c_rf_in = $&c_in
alter vin acmag = 0

alter vout acmag = 1
ac lin 1 375e6 375e6
let c_out    = imag(-i(vout))/(2*pi*375e6)
echo c_rf_out = $&c_out
alter vout acmag = 0

foreach k 0 1 2 3 4 5 6 7
  alter vt$k acmag = 1
  ac lin 1 375e6 375e6
  let c_top  = imag(-i(vt$k))/(2*pi*375e6)
  let c_path = imag(i(vout))/(2*pi*375e6)
  echo c_top$k = $&c_top
  echo c_path$k = $&c_path
  alter vt$k acmag = 0
end
.endc

.end
