Dantrap model phase-path testbench: switch gates at one code and fs
*-------------------------------------------------------------------------------
* model_phase.sp  Switch-gate waveforms for the model's duty and windows
*-------------------------------------------------------------------------------

* The phase path is wired here and not taken from the notch cell, so the
* model's parameters come from the blocks alone.

.include $ROOT/cells/divider.spice

.param fs       = 250e6
.param code     = 8
.param settle   = 16n
.param master   = {1/(8*fs)}
.param edge     = 40p

*-------------------------------------------------------------------------------
* Supply and static pins
*-------------------------------------------------------------------------------

vsupply     vdd            0       {vdd}

vtrim0      trim0_source   0       {vdd*(code - 2*floor(code/2))}
vtrim1      trim1_source   0       {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2      trim2_source   0       {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3      trim3_source   0       {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim0      trim0_source   trim0   1k
rtrim1      trim1_source   trim1   1k
rtrim2      trim2_source   trim2   1k
rtrim3      trim3_source   trim3   1k

venable     enable_source  0       {vdd}
renable     enable_source  enable  1k
vbypass     bypass_source  0       0
rbypass     bypass_source  bypass  1k

*-------------------------------------------------------------------------------
* Master clock through 50 ohm, reset for eight cycles
*-------------------------------------------------------------------------------

vclock      clock_source   0       pulse(0 {vdd} {0.25*master} {edge} {edge} {0.5*master-edge} {master})
rclock      clock_source   clk8    50
vreset      reset_source   0       pwl(0 0 {8*master} 0 {8*master+edge} {vdd})
rreset      reset_source   rst_n   1k

*-------------------------------------------------------------------------------
* Antenna port with no tone, 50 ohm load
*-------------------------------------------------------------------------------

rsource     0              port    50
cblock      port           rf_in   1n
rload       rf_out         0       50

*-------------------------------------------------------------------------------
* Phase path, drivers and core
*-------------------------------------------------------------------------------

xclock      clk8 clk vdd 0                                       clock_buffer
xdivider    clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 ctrl_clk vdd 0   divider
xdac        trim0 trim1 trim2 trim3 nbias vdd 0                  trim_dac

xshape0     qb3 qb0 nbias p0 vdd 0   pulse_shaper
xshape1     q0  qb1 nbias p1 vdd 0   pulse_shaper
xshape2     q1  qb2 nbias p2 vdd 0   pulse_shaper
xshape3     q2  qb3 nbias p3 vdd 0   pulse_shaper
xshape4     q3  q0  nbias p4 vdd 0   pulse_shaper
xshape5     qb0 q1  nbias p5 vdd 0   pulse_shaper
xshape6     qb1 q2  nbias p6 vdd 0   pulse_shaper
xshape7     qb2 q3  nbias p7 vdd 0   pulse_shaper

xdrive0     p0 bypass gb0 vdd 0   gate_driver
xdrive1     p1 bypass gb1 vdd 0   gate_driver
xdrive2     p2 bypass gb2 vdd 0   gate_driver
xdrive3     p3 bypass gb3 vdd 0   gate_driver
xdrive4     p4 bypass gb4 vdd 0   gate_driver
xdrive5     p5 bypass gb5 vdd 0   gate_driver
xdrive6     p6 bypass gb6 vdd 0   gate_driver
xdrive7     p7 bypass gb7 vdd 0   gate_driver

xcore       rf_in rf_out gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0   core
xbias       rf_in vdd 0                                          bias

.tran 2p {settle+1/fs+1n} {settle-1n} 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6) v(xcore.g7)
run
wrdata gates.dat v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6) v(xcore.g7)
.endc

.end
