Dantrap gap-budget testbench: handover gaps of the phase path at one code
*-------------------------------------------------------------------------------
* gap_budget.sp  Phase path for the gap mismatch budget
*-------------------------------------------------------------------------------

* The cells come from a copy that make gap-budget writes beside the deck, in
* which each shaper and driver is a subcircuit of its own path.
.include cells_copy.spice

.param fs       = 250e6
.param code     = 8
.param settle   = 20n
.param periods  = 2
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

xshape0     qb3 qb0 nbias p0 vdd 0   pulse_shaper_path0
xshape1     q0  qb1 nbias p1 vdd 0   pulse_shaper_path1
xshape2     q1  qb2 nbias p2 vdd 0   pulse_shaper_path2
xshape3     q2  qb3 nbias p3 vdd 0   pulse_shaper_path3
xshape4     q3  q0  nbias p4 vdd 0   pulse_shaper_path4
xshape5     qb0 q1  nbias p5 vdd 0   pulse_shaper_path5
xshape6     qb1 q2  nbias p6 vdd 0   pulse_shaper_path6
xshape7     qb2 q3  nbias p7 vdd 0   pulse_shaper_path7

xdrive0     p0 bypass gb0 vdd 0   gate_driver_path0
xdrive1     p1 bypass gb1 vdd 0   gate_driver_path1
xdrive2     p2 bypass gb2 vdd 0   gate_driver_path2
xdrive3     p3 bypass gb3 vdd 0   gate_driver_path3
xdrive4     p4 bypass gb4 vdd 0   gate_driver_path4
xdrive5     p5 bypass gb5 vdd 0   gate_driver_path5
xdrive6     p6 bypass gb6 vdd 0   gate_driver_path6
xdrive7     p7 bypass gb7 vdd 0   gate_driver_path7

xcore       rf_in rf_out gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0   core
xbias       rf_in vdd 0                                          bias

.tran 2p {settle+periods/fs+1n} {settle-1n} 10p

*-------------------------------------------------------------------------------
* Gates, and the nodes of path 1 and counter stages 0 and 1 for their slew
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6) v(xcore.g7)
save v(xshape1.ramp) v(xshape1.late_a) v(xshape1.late_an) v(xshape1.nb) v(xshape1.nbb) v(xshape1.late_bn) v(p1)
save v(xdrive1.nor) v(xdrive1.mid) v(gb1)
save v(xdivider.m0) v(xdivider.t0) v(q0) v(qb0) v(xdivider.m1) v(xdivider.t1) v(q1) v(qb1)
run
wrdata gates.dat v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6) v(xcore.g7)
wrdata nodes.dat v(xshape1.ramp) v(xshape1.late_a) v(xshape1.late_an) v(xshape1.nb) v(xshape1.nbb) v(xshape1.late_bn) v(p1) v(xdrive1.nor) v(xdrive1.mid) v(gb1) v(xdivider.m0) v(xdivider.t0) v(q0) v(qb0) v(xdivider.m1) v(xdivider.t1) v(q1) v(qb1)
.endc

.end
