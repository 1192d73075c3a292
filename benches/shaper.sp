Dantrap shaper bench: trim sweep of the non-overlap gap at fs = 250 MHz

*-------------------------------------------------------------------------------
* shaper.sp  Non-overlap gap over the sixteen trim codes
*-------------------------------------------------------------------------------

.param fs     = 250e6
.param code   = 8
.param master = {1/(8*fs)}
.param edge   = 37.5p
.param start  = 1n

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
* Counter outputs for phases 0 and 1, 30 ps edges through 300 ohm
*-------------------------------------------------------------------------------

* qb0 falls and q0 rises together at start + 8k master periods, which ends
* phase 0 and begins phase 1.
vq0      q0_source  0 pulse(0     {vdd} {start}          {edge} {edge} {4*master-edge} {8*master})
vqb0     qb0_source 0 pulse({vdd} 0     {start}          {edge} {edge} {4*master-edge} {8*master})
vqb1     qb1_source 0 pulse({vdd} 0     {start+master}   {edge} {edge} {4*master-edge} {8*master})
vqb3     qb3_source 0 pulse(0     {vdd} {start-master}   {edge} {edge} {4*master-edge} {8*master})
rq0      q0_source  q0  300
rqb0     qb0_source qb0 300
rqb1     qb1_source qb1 300
rqb3     qb3_source qb3 300

*-------------------------------------------------------------------------------
* Trim DAC and shapers
*-------------------------------------------------------------------------------

xdac     trim0 trim1 trim2 trim3 i0 i1 i2 i3 i4 i5 i6 i7 vdd_dac 0   trim_dac
vsense   ibias0 i0 0

xshape0  qb3 qb0 ibias0 p0 vdd 0   pulse_shaper
xshape1  q0  qb1 i1     p1 vdd 0   pulse_shaper

* idle shapers load the other six outputs
xidle2   0 vdd i2 idle2 vdd 0      pulse_shaper
xidle3   0 vdd i3 idle3 vdd 0      pulse_shaper
xidle4   0 vdd i4 idle4 vdd 0      pulse_shaper
xidle5   0 vdd i5 idle5 vdd 0      pulse_shaper
xidle6   0 vdd i6 idle6 vdd 0      pulse_shaper
xidle7   0 vdd i7 idle7 vdd 0      pulse_shaper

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

* The gap is read at the third phase 0 to 1 handover (start + 8 ns), after
* the bias nodes have settled from the operating point.
.control
save v(xcore.g0) v(xcore.g1) v(vdd) i(vsense) i(vdac)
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
  meas tran t_fall when v(xcore.g0)=$&half fall=1 td=9n
  meas tran t_rise when v(xcore.g1)=$&half rise=1 td=9n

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
    let i_bias = -1
    let i_dac = 1
    meas tran i_bias avg i(vsense) from=5n to=9n
    meas tran i_dac avg i(vdac) from=5n to=9n
    if i_bias < 0
      echo "error: no bias current"
      quit 1
    end
    if i_dac > 0
      echo "error: no DAC supply current"
      quit 1
    end
    let result[0] = i_bias*1e6
    let result[1] = -i_dac*v(vdd)[0]*1e6
  end
  let index = index + 1
end

let max_step = 0
let wrong_steps = 0
let index = 1
while index < 16
  let step = gap[index] - gap[index-1]
  if abs(step) > max_step
    let max_step = abs(step)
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
  set monotonic_text = $&wrong_steps
end
echo "gap_code0_ps = $gap0_text"
echo "gap_code4_ps = $gap4_text"
echo "gap_code8_ps = $gap8_text"
echo "gap_code15_ps = $gap15_text"
echo "max_step_ps = $step_text"
echo "nonmonotonic = $monotonic_text"
let ibias_ua = result[0]
let dac_power_uw = result[1]
echo "lost_codes = $&lost_count"
echo "ibias_ua = $&ibias_ua"
echo "dac_power_uw = $&dac_power_uw"
.endc

.end
