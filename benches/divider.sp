divider testbench
*-------------------------------------------------------------------------------
* divider.sp  Divider recovery, sequence, clock edge and power
*-------------------------------------------------------------------------------

.include $ROOT/cells/divider.spice

*-------------------------------------------------------------------------------
* Run parameters, changed per run by the control block
*-------------------------------------------------------------------------------
.param fclk      = 2e9
.param tper      = {1/fclk}
.param tdelay    = 200p
.param rst_start = 1
.param trelease  = 1
.param s0 = 0  s1 = 0  s2 = 0  s3 = 0

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
* The divider and clock buffer have their own supply so that their current
* can be measured apart from the stand-in loads.
vdut   vdd_dut   0  {vdd}
vload  vdd_load  0  {vdd}
vstim  vdd_stim  0  {vdd}

*-------------------------------------------------------------------------------
* Master clock and controls from 50 ohm
*-------------------------------------------------------------------------------
vclk   clk_src   0  pulse(0 {vdd} {tdelay} 40p 40p {tper/2-40p} {tper})
rclk   clk_src   clk8  50

vrst   rst_src   0  pulse({rst_start*vdd} {vdd} {trelease} 40p 40p 1 2)
rrst   rst_src   rst_n  50
renab  vdd_stim  enable 50

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
xbuf   clk8  clk  vdd_dut  0  clock_buffer
xdiv   clk   rst_n  enable  q0 q1 q2 q3  qb0 qb1 qb2 qb3  ctrl_clk  vdd_dut  0  divider

*-------------------------------------------------------------------------------
* Pulse shapers and their bias, the divider's own load
*-------------------------------------------------------------------------------
xdac   0 0 0 0  nbias  vdd_load  0  trim_dac
xph0   qb3  qb0  nbias  p0  vdd_load  0  pulse_shaper
xph1   q0   qb1  nbias  p1  vdd_load  0  pulse_shaper
xph2   q1   qb2  nbias  p2  vdd_load  0  pulse_shaper
xph3   q2   qb3  nbias  p3  vdd_load  0  pulse_shaper
xph4   q3   q0   nbias  p4  vdd_load  0  pulse_shaper
xph5   qb0  q1   nbias  p5  vdd_load  0  pulse_shaper
xph6   qb1  q2   nbias  p6  vdd_load  0  pulse_shaper
xph7   qb2  q3   nbias  p7  vdd_load  0  pulse_shaper

*-------------------------------------------------------------------------------
* Start state
*-------------------------------------------------------------------------------
* The clock starts low, so each flip-flop holds its state on its dynamic
* output node alone and .ic sets the counter state directly.
.ic v(xdiv.xff0.qn)={vdd*(1-s0)} v(xdiv.xff1.qn)={vdd*(1-s1)}
.ic v(xdiv.xff2.qn)={vdd*(1-s2)} v(xdiv.xff3.qn)={vdd*(1-s3)}

.control
save v(xdiv.s0) v(xdiv.s1) v(xdiv.s2) v(xdiv.s3) v(clk) v(vdd_dut) i(vdut)
set failed = 0

* Legal loop, coded with Q0 as the most significant bit (1000 is 8)
let legal_codes = vector(8)
compose legal_codes values 0 8 12 14 15 7 3 1
let recovery_worst = 0

* The state after each edge is read 10 ps before the next edge of the
* buffered clock, where the flip-flops take it in. A fixed point within the
* master period counted the ss_cold clock-to-output delay as wrong states.
* The state is taken on the flip-flop outputs (s0 to s3), because the
* complementary output stage adds nearly a 2.5 GHz period of delay at
* ss_cold. The phase order at the outputs is checked in every whole-circuit
* bench.

*-------------------------------------------------------------------------------
* Recovery from each illegal state at 2 GHz
*-------------------------------------------------------------------------------
foreach start 0100 1010 1101 0110 1011 0101 0010 1001
  let digits = $start
  let b0 = floor(digits/1000)
  let b1 = floor(digits/100) - 10*floor(digits/1000)
  let b2 = floor(digits/10) - 10*floor(digits/100)
  let b3 = digits - 10*floor(digits/10)
  let code = 8*b0 + 4*b1 + 2*b2 + b3
  alterparam fclk = 2e9
  alterparam rst_start = 1
  alterparam s0 = $&b0
  alterparam s1 = $&b1
  alterparam s2 = $&b2
  alterparam s3 = $&b3
  reset
  tran 25p 6.8n

  linearize v(xdiv.s0) v(xdiv.s1) v(xdiv.s2) v(xdiv.s3) v(vdd_dut) v(clk)
  let vmid = 0.5*v(vdd_dut)[0]
  let vlow = 0.2*v(vdd_dut)[0]
  let vhigh = 0.8*v(vdd_dut)[0]
  let state = (v(xdiv.s0) gt vhigh)*8 + (v(xdiv.s1) gt vhigh)*4 + (v(xdiv.s2) gt vhigh)*2 + (v(xdiv.s3) gt vhigh)
  let undecided = ((v(xdiv.s0) gt vlow) and (v(xdiv.s0) lt vhigh)) or ((v(xdiv.s1) gt vlow) and (v(xdiv.s1) lt vhigh)) or ((v(xdiv.s2) gt vlow) and (v(xdiv.s2) lt vhigh)) or ((v(xdiv.s3) gt vlow) and (v(xdiv.s3) lt vhigh))
  let state = state - 100*undecided

  let recovered = -1
  let k = 0
  while k le 12
    if k eq 0
      let index = 4
    else
      let next_edge = -1
      let edge_number = k + 1
      meas tran next_edge when v(clk)=$&vmid rise=$&edge_number
      if next_edge le 0
        echo no buffered clock edge $&edge_number
        set failed = 1
        let next_edge = 1e-9
      end
      let index = floor((next_edge - 10e-12)/25e-12)
    end
    let now = state[index]
    if k eq 0
      if now ne code
        echo start state $start was not set
        set failed = 1
      end
    end
    let is_legal = 0
    let j = 0
    while j lt 8
      if now eq legal_codes[j]
        let is_legal = 1
      end
      let j = j + 1
    end
    if recovered lt 0
      if is_legal eq 1
        let recovered = k
      end
    else
      let want = 8*(1 - (previous - 2*floor(previous/2))) + floor(previous/2)
      if now ne want
        echo start $start left the legal loop at edge $&k
        let recovered = 99
      end
    end
    let previous = now
    let k = k + 1
  end
  if recovered lt 0
    let recovered = 99
  end
  echo start $start reached the legal loop after $&recovered edges
  set recovered_now = $&recovered
  setplot const
  if $recovered_now gt recovery_worst
    let recovery_worst = $recovered_now
  end
  destroy all
end

*-------------------------------------------------------------------------------
* Legal sequence from reset at 2 and 2.5 GHz
*-------------------------------------------------------------------------------
* rst_n is released in the low half of the sixth master cycle, so edges 1 to 6
* keep 0000 and edge 7 gives 1000.
let sequence_errors = -1
let sequence_errors_2g5 = -1
let clock_edge_ps = -1
let power_uw = -1

foreach frequency 2e9 2.5e9
  let period = 1/$frequency
  let release = 200e-12 + 5.6*period
  let tstep = period/20
  let tstop = 200e-12 + 27.5*period
  alterparam fclk = $frequency
  alterparam rst_start = 0
  alterparam trelease = $&release
  alterparam s0 = 0
  alterparam s1 = 0
  alterparam s2 = 0
  alterparam s3 = 0
  reset
  tran $&tstep $&tstop

  if $frequency eq 2e9
    let v10 = 0.1*v(vdd_dut)[0]
    let v90 = 0.9*v(vdd_dut)[0]
    let from = 200e-12 + 10*period
    let to = 200e-12 + 18*period
    let clk_rise = -1
    let clk_fall = -1
    let idd = 1
    meas tran clk_rise trig v(clk) val=$&v10 rise=20 targ v(clk) val=$&v90 rise=20
    meas tran clk_fall trig v(clk) val=$&v90 fall=20 targ v(clk) val=$&v10 fall=20
    meas tran idd avg i(vdut) from=$&from to=$&to
    if clk_rise le 0
      set failed = 1
    end
    if clk_fall le 0
      set failed = 1
    end
    if idd ge 0
      set failed = 1
    end
    set edge_now = $&clk_rise
    if clk_fall gt clk_rise
      set edge_now = $&clk_fall
    end
    let power_now = -idd*v(vdd_dut)[0]*1e6
    set power_now = $&power_now
  end

  linearize v(xdiv.s0) v(xdiv.s1) v(xdiv.s2) v(xdiv.s3) v(vdd_dut) v(clk)
  let vmid = 0.5*v(vdd_dut)[0]
  let vlow = 0.2*v(vdd_dut)[0]
  let vhigh = 0.8*v(vdd_dut)[0]
  let state = (v(xdiv.s0) gt vhigh)*8 + (v(xdiv.s1) gt vhigh)*4 + (v(xdiv.s2) gt vhigh)*2 + (v(xdiv.s3) gt vhigh)
  let undecided = ((v(xdiv.s0) gt vlow) and (v(xdiv.s0) lt vhigh)) or ((v(xdiv.s1) gt vlow) and (v(xdiv.s1) lt vhigh)) or ((v(xdiv.s2) gt vlow) and (v(xdiv.s2) lt vhigh)) or ((v(xdiv.s3) gt vlow) and (v(xdiv.s3) lt vhigh))
  let state = state - 100*undecided
  let offset = 200e-12/tstep

  let errors = 0
  let k = 0
  while k le 26
    if k eq 0
      let index = offset/2
    else
      let next_edge = -1
      let edge_number = k + 1
      meas tran next_edge when v(clk)=$&vmid rise=$&edge_number
      if next_edge le 0
        echo no buffered clock edge $&edge_number
        set failed = 1
        let next_edge = tstop
      end
      let index = floor((next_edge - 10e-12)/tstep)
    end
    let want = 0
    if k ge 7
      let want = legal_codes[k - 6 - 8*floor((k-6)/8)]
    end
    if state[index] ne want
      let errors = errors + 1
    end
    let k = k + 1
  end
  echo sequence at $frequency Hz had $&errors wrong states
  set errors_now = $&errors
  setplot const
  if $frequency eq 2e9
    let sequence_errors = $errors_now
    let clock_edge_ps = $edge_now*1e12
    let power_uw = $power_now
  else
    let sequence_errors_2g5 = $errors_now
  end
  destroy all
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
if $failed eq 1
  echo a start state or measurement failed, run void
  quit 1
end
echo recovery_edges = $&recovery_worst
echo sequence_errors = $&sequence_errors
echo sequence_errors_2g5 = $&sequence_errors_2g5
echo clock_edge_ps = $&clock_edge_ps
echo power_uw = $&power_uw
.endc

.end
