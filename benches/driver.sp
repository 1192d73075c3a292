Dantrap driver testbench: gate_driver and core, one path
*-------------------------------------------------------------------------------
* driver.sp  Switch-gate edge, duty loss, switch and bias figures
*-------------------------------------------------------------------------------

.param fs_fast  = 250e6
.param fs_slow  = 100e6
.param edge     = 40p
.param delay    = 1n
.param vbias    = {vdd/6}
.param dv       = 5m

* With every switch open the top plates hang on device leakage alone, and the
* operating point fails at ss_cold. The shunt gives every node a path to
* ground far too weak for any RF or bias figure to see.
.options rshunt=1e11

* With the extracted core, at ss with bcs passives, the transient stalls in
* its first femtoseconds at the default current tolerance. A tolerance of
* 0.1 nA still lies far below the smallest current read (about 0.4 mA).
.options abstol=1e-10 chgtol=1e-16

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------

* The measured path has its own driver and core supplies for the power figure
vsup        vdd       0         {vdd}
vdrv        vdd_drv   0         {vdd}
vlast       vdd_last  0         {vdd}

*-------------------------------------------------------------------------------
* Phase pulses
*-------------------------------------------------------------------------------

* One master period at the 50 % points, through the output resistance of a
* small restoring inverter
vph_fast    ph_fast_src  0  pulse(0 {vdd} {delay} {edge} {edge} {1/(8*fs_fast)-edge} {1/fs_fast})
vph_slow    ph_slow_src  0  pulse(0 {vdd} {delay} {edge} {edge} {1/(8*fs_slow)-edge} {1/fs_slow})
rph_fast    ph_fast_src  ph_fast  1k
rph_slow    ph_slow_src  ph_slow  1k

*-------------------------------------------------------------------------------
* Path in its RF setting
*-------------------------------------------------------------------------------

vrf         rf_src    0         dc 0  ac 1
rrf         rf_src    rf_port   50
crf         rf_port   rf_in     1n
rload       rf_out    0         50

xbias       rf_in     vdd       0         bias
xdrv        ph_fast   0         gb        vdd_drv   0         gate_driver
xcore       rf_in     rf_out    vdd vdd vdd gb vdd vdd vdd vdd  vdd_last  0  core

*-------------------------------------------------------------------------------
* Conductance copies
*-------------------------------------------------------------------------------

* Each pair holds the switch terminals dv above and below the bias. The
* difference of the two rf_in currents cancels the gate feedthrough and leaves
* twice the switch current.
vin_pf      rf_pf     0         {vbias+dv}
vin_mf      rf_mf     0         {vbias-dv}
vin_ps      rf_ps     0         {vbias+dv}
vin_ms      rf_ms     0         {vbias-dv}
vin_on      rf_on     0         {vbias+dv}

vt_pf       xcore_pf.t3  0      {vbias}
vt_mf       xcore_mf.t3  0      {vbias}
vt_ps       xcore_ps.t3  0      {vbias}
vt_ms       xcore_ms.t3  0      {vbias}
vt_on       xcore_on.t3  0      {vbias}

rload_pf    out_pf    0         50
rload_mf    out_mf    0         50
rload_ps    out_ps    0         50
rload_ms    out_ms    0         50
rload_on    out_on    0         50

xdrv_pf     ph_fast   0         gb_pf     vdd       0         gate_driver
xdrv_mf     ph_fast   0         gb_mf     vdd       0         gate_driver
xdrv_ps     ph_slow   0         gb_ps     vdd       0         gate_driver
xdrv_ms     ph_slow   0         gb_ms     vdd       0         gate_driver

xcore_pf    rf_pf     out_pf    vdd vdd vdd gb_pf vdd vdd vdd vdd  vdd  0  core
xcore_mf    rf_mf     out_mf    vdd vdd vdd gb_mf vdd vdd vdd vdd  vdd  0  core
xcore_ps    rf_ps     out_ps    vdd vdd vdd gb_ps vdd vdd vdd vdd  vdd  0  core
xcore_ms    rf_ms     out_ms    vdd vdd vdd gb_ms vdd vdd vdd vdd  vdd  0  core
xcore_on    rf_on     out_on    vdd vdd vdd 0     vdd vdd vdd vdd  vdd  0  core

*-------------------------------------------------------------------------------
* Measurements
*-------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(rf_in) v(ph_fast) v(gb) v(xcore.g3) i(vdrv) i(vlast) i(vin_pf) i(vin_mf) i(vin_ps) i(vin_ms) i(vin_on) i(vrf)

* Constants, kept in the const plot so every analysis sees them
let dv       = 5m
let period_f = 1/250e6
let period_s = 1/100e6
let start    = 0.5n
let stop_f   = start+period_f
let stop_s   = start+period_s
let failed   = 1e99

* Bias and on resistance
op
let bias     = v(rf_in)*1000
let ron      = dv/(-i(vin_on))
set bias_mv  = $&bias
set ron_ohm  = $&ron

* Capacitance on rf_in, every switch open
ac lin 1 375e6 375e6
let cin      = imag(-i(vrf)/v(rf_in))/(2*pi*375e6)*1e12
set cin_pf   = $&cin

* One pulse at each rate
tran 1p 10.6n 0 5p
let vdd_v    = v(vdd)[0]
let v10      = 0.1*vdd_v
let v90      = 0.9*vdd_v
let v50      = 0.5*vdd_v
let t_rise   = failed
let t_fall   = failed
let q_pf     = failed
let q_mf     = failed
let q_ps     = failed
let q_ms     = failed
let q_drv    = failed
let q_last   = failed
let d_out_r  = failed
let d_out_f  = failed
let d_gate_r = failed
let d_gate_f = failed
meas tran t_rise   trig v(xcore.g3) val=$&v10 rise=1 targ v(xcore.g3) val=$&v90 rise=1
meas tran t_fall   trig v(xcore.g3) val=$&v90 fall=1 targ v(xcore.g3) val=$&v10 fall=1
meas tran d_out_r  trig v(ph_fast) val=$&v50 rise=1 targ v(gb)       val=$&v50 fall=1
meas tran d_out_f  trig v(ph_fast) val=$&v50 fall=1 targ v(gb)       val=$&v50 rise=1
meas tran d_gate_r trig v(ph_fast) val=$&v50 rise=1 targ v(xcore.g3) val=$&v50 rise=1
meas tran d_gate_f trig v(ph_fast) val=$&v50 fall=1 targ v(xcore.g3) val=$&v50 fall=1
meas tran q_pf     integ i(vin_pf) from=$&start to=$&stop_f
meas tran q_mf     integ i(vin_mf) from=$&start to=$&stop_f
meas tran q_ps     integ i(vin_ps) from=$&start to=$&stop_s
meas tran q_ms     integ i(vin_ms) from=$&start to=$&stop_s
meas tran q_drv    integ i(vdrv)   from=$&start to=$&stop_f
meas tran q_last   integ i(vlast)  from=$&start to=$&stop_f

let worst    = max(t_rise, max(t_fall, max(q_pf, max(q_mf, max(q_ps, max(q_ms, max(q_drv, q_last)))))))
let worst    = max(worst, max(d_out_r, max(d_out_f, max(d_gate_r, d_gate_f))))
if worst >= failed
  echo a measurement failed
  quit 1
end

* Figures
let g_on     = 1/$ron_ohm
let edge_max = max(t_rise, t_fall)*1e12
let rise     = t_rise*1e12
let fall     = t_fall*1e12
let nd_fast  = 8*(q_mf-q_pf)/(2*dv)/(g_on*period_f)
let nd_slow  = 8*(q_ms-q_ps)/(2*dv)/(g_on*period_s)
let power    = -(q_drv+q_last)*vdd_v/period_f*1e6

echo edge_ps = $&edge_max
echo rise_ps = $&rise
echo fall_ps = $&fall
echo nd_fs250 = $&nd_fast
echo nd_fs100 = $&nd_slow
echo ron_ohm = $ron_ohm
echo cin_pf = $cin_pf
echo bias_mv = $bias_mv
echo driver_power_uw = $&power

* Delays from in, for pulse_shaper: to out of gate_driver and to the switch gate
let dr_out   = d_out_r*1e12
let df_out   = d_out_f*1e12
let dr_gate  = d_gate_r*1e12
let df_gate  = d_gate_f*1e12
echo delay_rise_out_ps = $&dr_out
echo delay_fall_out_ps = $&df_out
echo delay_rise_gate_ps = $&dr_gate
echo delay_fall_gate_ps = $&df_gate
.endc

.end
