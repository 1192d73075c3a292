Dantrap shaper bench: trim sweep of the non-overlap gap at fs = 250 MHz

*-------------------------------------------------------------------------------
* shaper.sp  Non-overlap gap over the sixteen trim codes
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice

.param fs     = 250e6
.param code   = 8
.param master = {1/(8*fs)}
.param edge   = 40p

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------

* trim_dac has a supply of its own so that its power can be read
vsupply  vdd     0  {vdd}
vdac     vdd_dac 0  {vdd}

*-------------------------------------------------------------------------------
* Trim pins through 1 kohm
*-------------------------------------------------------------------------------

vtrim0   trim0_source 0 {vdd*(code - 2*floor(code/2))}
vtrim1   trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2   trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3   trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim0   trim0_source trim0 1k
rtrim1   trim1_source trim1 1k
rtrim2   trim2_source trim2 1k
rtrim3   trim3_source trim3 1k

*-------------------------------------------------------------------------------
* Master clock through 50 ohm, reset for eight cycles
*-------------------------------------------------------------------------------

* The real clock buffer and divider drive the shapers, so the gap holds the
* skew of the counter's true and complement outputs.
vclock   clock_source 0 pulse(0 {vdd} {0.25*master} {edge} {edge} {0.5*master-edge} {master})
rclock   clock_source clk8 50
vreset   reset_source 0 pwl(0 0 {8*master} 0 {8*master+edge} {vdd})
rreset   reset_source rst_n 1k
venable  enable_source 0 {vdd}
renable  enable_source enable 1k

xclock   clk8 clk vdd 0   clock_buffer
xdivider clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 ctrl_clk vdd 0   divider

*-------------------------------------------------------------------------------
* Trim DAC and shapers
*-------------------------------------------------------------------------------

xdac     trim0 trim1 trim2 trim3 nbias vdd_dac 0   trim_dac
xshape0  qb3 qb0 nbias p0 vdd 0   pulse_shaper
xshape1  q0  qb1 nbias p1 vdd 0   pulse_shaper
xshape2  q1  qb2 nbias p2 vdd 0   pulse_shaper
xshape3  q2  qb3 nbias p3 vdd 0   pulse_shaper
xshape4  q3  q0  nbias p4 vdd 0   pulse_shaper
xshape5  qb0 q1  nbias p5 vdd 0   pulse_shaper
xshape6  qb1 q2  nbias p6 vdd 0   pulse_shaper
xshape7  qb2 q3  nbias p7 vdd 0   pulse_shaper

*-------------------------------------------------------------------------------
* Gate drivers and core
*-------------------------------------------------------------------------------

vbypass  bypass_source 0 0
rbypass  bypass_source bypass 1k
vhold    hold_source   0 {vdd}
rhold    hold_source   hold   1k

xdrive0  p0 bypass gb0 vdd 0   gate_driver
xdrive1  p1 bypass gb1 vdd 0   gate_driver
xcore    rf_in rf_out gb0 gb1 hold hold hold hold hold hold vdd 0   core

vrf      rf_bias 0 0.2
rsource  rf_bias rf_in  50
rload    rf_out  0      50

*-------------------------------------------------------------------------------
* Sweep
*-------------------------------------------------------------------------------

* The gap is read at the third phase 0 to 1 handover after reset (near
* 12 ns), once the bias nodes have settled from the operating point.
.control
save v(xcore.g0) v(xcore.g1) v(vdd) v(nbias) i(vdac)
let gap = vector(16)
let lost = vector(16)*0
let lost_count = 0
let result = vector(2)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  tran 2p 14n 0 10p
  let half = v(vdd)[0]/2
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when v(xcore.g0)=$&half fall=1 td=10n
  meas tran t_rise when v(xcore.g1)=$&half rise=1 td=10n

  * A starved ramp too slow to reach its threshold within the phase drops
  * the phase, and every figure that rests on that code fails.
  if t_fall < 0 or t_rise < 0
    echo "code $&index loses its phase"
    let lost[index] = 1
    let lost_count = lost_count + 1
  else
    let this_gap = (t_rise - t_fall)*1e12
    let gap[index] = this_gap
    echo "code $&index gap $&this_gap ps"
  end

  if index = 8
    let v_bias = -1
    let i_dac = 1
    meas tran v_bias avg v(nbias) from=5n to=9n
    meas tran i_dac avg i(vdac) from=5n to=9n
    if v_bias < 0
      echo "error: no bias voltage"
      quit 1
    end
    if i_dac > 0
      echo "error: no DAC supply current"
      quit 1
    end
    let result[0] = v_bias*1e3
    let result[1] = -i_dac*v(vdd)[0]*1e6
  end
  let index = index + 1
end

* Steps are judged over the usable range, from code 0 up to the first code
* whose gap reaches 40 ps. Past it the 1/I steps grow, but the trim never
* keeps such a wide gap.
let max_step = 0
let max_step_all = 0
let wrong_steps = 0
let usable = 1
let index = 1
while index < 16
  let step = gap[index] - gap[index-1]
  if abs(step) > max_step_all
    let max_step_all = abs(step)
  end
  if usable = 1
    if abs(step) > max_step
      let max_step = abs(step)
    end
    if gap[index] >= 40
      let usable = 0
    end
  end
  if step <= 0
    let wrong_steps = wrong_steps + 1
  end
  let index = index + 1
end

* Figures, each name printed once so that a failed one stands alone
set gap0_text = failed
set gap4_text = failed
set gap8_text = failed
set gap15_text = failed
set step_text = failed
set step_all_text = failed
set monotonic_text = failed
if lost[0] = 0
  let gap_here = gap[0]
  set gap0_text = $&gap_here
end
if lost[4] = 0
  let gap_here = gap[4]
  set gap4_text = $&gap_here
end
if lost[8] = 0
  let gap_here = gap[8]
  set gap8_text = $&gap_here
end
if lost[15] = 0
  let gap_here = gap[15]
  set gap15_text = $&gap_here
end
if lost_count = 0
  set step_text = $&max_step
  set step_all_text = $&max_step_all
  set monotonic_text = $&wrong_steps
end
echo "gap_code0_ps = $gap0_text"
echo "gap_code4_ps = $gap4_text"
echo "gap_code8_ps = $gap8_text"
echo "gap_code15_ps = $gap15_text"
echo "max_step_ps = $step_text"
echo "max_step_all_ps = $step_all_text"
echo "nonmonotonic = $monotonic_text"
let bias_mv = result[0]
let dac_power_uw = result[1]
echo "lost_codes = $&lost_count"
echo "bias_mv = $&bias_mv"
echo "dac_power_uw = $&dac_power_uw"
.endc

.end
