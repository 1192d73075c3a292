Dantrap differential driver testbench: gate_driver_diff and core_diff, one phase
*-------------------------------------------------------------------------------
* driver_diff.sp  Switch-gate edge, duty loss, switch and port figures
*-------------------------------------------------------------------------------

.param fs_fast  = 250e6
.param fs_slow  = 100e6
.param edge     = 40p
.param delay    = 1n
.param vbias    = {vdd/6}
.param dv       = 5m

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------

* The measured phase has its own driver and core supplies for the power figure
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
* Phase 0 in its RF setting
*-------------------------------------------------------------------------------

* Lines in anti-phase, as in the notch benches
vrf_p       rf_src_p  0         dc 0  ac 1
vrf_n       rf_src_n  0         dc 0  ac 1  180
rrf_p       rf_src_p  port_p    50
rrf_n       rf_src_n  port_n    50
crf_p       port_p    in_p      1n
crf_n       port_n    in_n      1n
cload_p     out_p     load_p    1n
cload_n     out_n     load_n    1n
rload_p     load_p    0         50
rload_n     load_n    0         50

* Forces at their running levels, and phases 1 to 7 held open
xbias       in_p      in_n      out_p     out_n     vdd       0         bias_diff
xdrv        ph_fast   0         0         gb        vdd_drv   0         gate_driver_diff
xcore       in_p      in_n      out_p     out_n     gb vdd vdd vdd vdd vdd vdd vdd  vdd_last  0  core_diff

*-------------------------------------------------------------------------------
* Conductance copies
*-------------------------------------------------------------------------------

* Gate g0 drives four switches: in_p and out_p of capacitor 0, in_n and out_n
* of capacitor 4. Each copy holds all four dv above or below the bias, with
* the four plates at the bias, so every port current reads its own switch. The
* difference of a pair cancels the gate feedthrough and leaves twice the
* switch current.
vpf_inp     inp_pf    0         {vbias+dv}
vpf_inn     inn_pf    0         {vbias+dv}
vpf_outp    outp_pf   0         {vbias+dv}
vpf_outn    outn_pf   0         {vbias+dv}
vmf_inp     inp_mf    0         {vbias-dv}
vmf_inn     inn_mf    0         {vbias-dv}
vmf_outp    outp_mf   0         {vbias-dv}
vmf_outn    outn_mf   0         {vbias-dv}
vps_inp     inp_ps    0         {vbias+dv}
vps_inn     inn_ps    0         {vbias+dv}
vps_outp    outp_ps   0         {vbias+dv}
vps_outn    outn_ps   0         {vbias+dv}
vms_inp     inp_ms    0         {vbias-dv}
vms_inn     inn_ms    0         {vbias-dv}
vms_outp    outp_ms   0         {vbias-dv}
vms_outn    outn_ms   0         {vbias-dv}
von_inp     inp_on    0         {vbias+dv}
von_inn     inn_on    0         {vbias+dv}
von_outp    outp_on   0         {vbias+dv}
von_outn    outn_on   0         {vbias+dv}

vt_pf_a0    xcore_pf.a0  0      {vbias}
vt_pf_b0    xcore_pf.b0  0      {vbias}
vt_pf_a4    xcore_pf.a4  0      {vbias}
vt_pf_b4    xcore_pf.b4  0      {vbias}
vt_mf_a0    xcore_mf.a0  0      {vbias}
vt_mf_b0    xcore_mf.b0  0      {vbias}
vt_mf_a4    xcore_mf.a4  0      {vbias}
vt_mf_b4    xcore_mf.b4  0      {vbias}
vt_ps_a0    xcore_ps.a0  0      {vbias}
vt_ps_b0    xcore_ps.b0  0      {vbias}
vt_ps_a4    xcore_ps.a4  0      {vbias}
vt_ps_b4    xcore_ps.b4  0      {vbias}
vt_ms_a0    xcore_ms.a0  0      {vbias}
vt_ms_b0    xcore_ms.b0  0      {vbias}
vt_ms_a4    xcore_ms.a4  0      {vbias}
vt_ms_b4    xcore_ms.b4  0      {vbias}
vt_on_a0    xcore_on.a0  0      {vbias}
vt_on_b0    xcore_on.b0  0      {vbias}
vt_on_a4    xcore_on.a4  0      {vbias}
vt_on_b4    xcore_on.b4  0      {vbias}

xdrv_pf     ph_fast   0         0         gb_pf     vdd       0         gate_driver_diff
xdrv_mf     ph_fast   0         0         gb_mf     vdd       0         gate_driver_diff
xdrv_ps     ph_slow   0         0         gb_ps     vdd       0         gate_driver_diff
xdrv_ms     ph_slow   0         0         gb_ms     vdd       0         gate_driver_diff

xcore_pf    inp_pf    inn_pf    outp_pf   outn_pf   gb_pf vdd vdd vdd vdd vdd vdd vdd  vdd  0  core_diff
xcore_mf    inp_mf    inn_mf    outp_mf   outn_mf   gb_mf vdd vdd vdd vdd vdd vdd vdd  vdd  0  core_diff
xcore_ps    inp_ps    inn_ps    outp_ps   outn_ps   gb_ps vdd vdd vdd vdd vdd vdd vdd  vdd  0  core_diff
xcore_ms    inp_ms    inn_ms    outp_ms   outn_ms   gb_ms vdd vdd vdd vdd vdd vdd vdd  vdd  0  core_diff
xcore_on    inp_on    inn_on    outp_on   outn_on   0     vdd vdd vdd vdd vdd vdd vdd  vdd  0  core_diff

*-------------------------------------------------------------------------------
* Measurements
*-------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(in_p) v(ph_fast) v(gb) v(xcore.g0) i(vdrv) i(vlast) i(vrf_p)
+ i(vpf_inp) i(vpf_inn) i(vpf_outp) i(vpf_outn) i(vmf_inp) i(vmf_inn) i(vmf_outp) i(vmf_outn)
+ i(vps_inp) i(vps_inn) i(vps_outp) i(vps_outn) i(vms_inp) i(vms_inn) i(vms_outp) i(vms_outn)
+ i(von_inp) i(von_inn) i(von_outp) i(von_outn)

* Constants, kept in the const plot so every analysis sees them
let dv       = 5m
let period_f = 1/250e6
let period_s = 1/100e6
let start    = 0.5n
let stop_f   = start+period_f
let stop_s   = start+period_s
let failed   = 1e99
let g_floor  = 1n
foreach switch inp inn outp outn
  let ron_$switch = 0
end

* Bias and on resistance of each switch
op
let bias     = v(in_p)*1000
set bias_mv  = $&bias
foreach switch inp inn outp outn
  let ron_$switch = dv/(-i(von_$switch))
end
let ron      = max(max(ron_inp, ron_inn), max(ron_outp, ron_outn))
let ron_low  = min(min(ron_inp, ron_inn), min(ron_outp, ron_outn))
if ron_low <= 0
  echo an on resistance is not positive
  quit 1
end
set ron_ohm  = $&ron

* Capacitance on in_p, every switch open
ac lin 1 375e6 375e6
let cin      = imag(-i(vrf_p)/v(in_p))/(2*pi*375e6)*1e12
set cin_pf   = $&cin

* One pulse at each rate
tran 1p 10.6n 0 5p
let vdd_v    = v(vdd)[0]
let v10      = 0.1*vdd_v
let v90      = 0.9*vdd_v
let v50      = 0.5*vdd_v
let t_rise   = failed
let t_fall   = failed
let q_drv    = failed
let q_last   = failed
let d_out_r  = failed
let d_out_f  = failed
let d_gate_r = failed
let d_gate_f = failed
meas tran t_rise   trig v(xcore.g0) val=$&v10 rise=1 targ v(xcore.g0) val=$&v90 rise=1
meas tran t_fall   trig v(xcore.g0) val=$&v90 fall=1 targ v(xcore.g0) val=$&v10 fall=1
meas tran d_out_r  trig v(ph_fast) val=$&v50 rise=1 targ v(gb)       val=$&v50 fall=1
meas tran d_out_f  trig v(ph_fast) val=$&v50 fall=1 targ v(gb)       val=$&v50 rise=1
meas tran d_gate_r trig v(ph_fast) val=$&v50 rise=1 targ v(xcore.g0) val=$&v50 rise=1
meas tran d_gate_f trig v(ph_fast) val=$&v50 fall=1 targ v(xcore.g0) val=$&v50 fall=1
meas tran q_drv    integ i(vdrv)   from=$&start to=$&stop_f
meas tran q_last   integ i(vlast)  from=$&start to=$&stop_f
let worst    = max(max(t_rise, t_fall), max(q_drv, q_last))
let worst    = max(worst, max(max(d_out_r, d_out_f), max(d_gate_r, d_gate_f)))

foreach switch inp inn outp outn
  let q_pf_$switch = failed
  let q_mf_$switch = failed
  let q_ps_$switch = failed
  let q_ms_$switch = failed
  meas tran q_pf_$switch integ i(vpf_$switch) from=$&start to=$&stop_f
  meas tran q_mf_$switch integ i(vmf_$switch) from=$&start to=$&stop_f
  meas tran q_ps_$switch integ i(vps_$switch) from=$&start to=$&stop_s
  meas tran q_ms_$switch integ i(vms_$switch) from=$&start to=$&stop_s
  let worst = max(worst, max(max(q_pf_$switch, q_mf_$switch), max(q_ps_$switch, q_ms_$switch)))
end

* The four switches are in series in the differential loop, so the path
* conducts through their series conductance at each instant. The clamp keeps
* the sum finite where the feedthrough residue drives a switch slightly
* negative at an edge.
foreach switch inp inn outp outn
  let g_fast_$switch = (i(vmf_$switch) - i(vpf_$switch))/(2*dv)
  let g_slow_$switch = (i(vms_$switch) - i(vps_$switch))/(2*dv)
  let g_fast_$switch = g_fast_$switch*(g_fast_$switch gt g_floor) + g_floor*(g_fast_$switch le g_floor)
  let g_slow_$switch = g_slow_$switch*(g_slow_$switch gt g_floor) + g_floor*(g_slow_$switch le g_floor)
end
let g_loop_f = 1/(1/g_fast_inp + 1/g_fast_inn + 1/g_fast_outp + 1/g_fast_outn)
let g_loop_s = 1/(1/g_slow_inp + 1/g_slow_inn + 1/g_slow_outp + 1/g_slow_outn)
let q_loop_f = failed
let q_loop_s = failed
meas tran q_loop_f integ g_loop_f from=$&start to=$&stop_f
meas tran q_loop_s integ g_loop_s from=$&start to=$&stop_s
let worst    = max(worst, max(q_loop_f, q_loop_s))

if worst >= failed
  echo a measurement failed
  quit 1
end

* Each switch against its own on conductance
foreach switch inp inn outp outn
  let g_on = 1/ron_$switch
  let nd_fast_$switch = 8*(q_mf_$switch - q_pf_$switch)/(2*dv)/(g_on*period_f)
  let nd_slow_$switch = 8*(q_ms_$switch - q_ps_$switch)/(2*dv)/(g_on*period_s)
end

* The loop against its own on conductance. A switch that never closes leaves
* nothing to refer to, so the duty figures cannot show it and ron_ohm, the
* highest of the four, must.
let r_loop   = ron_inp + ron_inn + ron_outp + ron_outn
let nd_fast  = 8*q_loop_f*r_loop/period_f
let nd_slow  = 8*q_loop_s*r_loop/period_s

* Figures
let edge_max = max(t_rise, t_fall)*1e12
let rise     = t_rise*1e12
let fall     = t_fall*1e12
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

* Each switch of phase 0 alone
foreach switch inp inn outp outn
  let figure = nd_fast_$switch
  echo nd_fs250_{$switch} = $&figure
  let figure = nd_slow_$switch
  echo nd_fs100_{$switch} = $&figure
  let figure = ron_$switch
  echo ron_{$switch}_ohm = $&figure
end

* Delays from in, for pulse_shaper: to out of gate_driver_diff and to the gate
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
