*-------------------------------------------------------------------------------
* notch.spice  Eight-path notch with its clock path
*-------------------------------------------------------------------------------

.subckt notch rf_in rf_out clk8 rst_n enable bypass trim0 trim1 trim2 trim3 ctrl_clk vdd vss

*-------------------------------------------------------------------------------
* Clock and divider
*-------------------------------------------------------------------------------

xclock   clk8 clk vdd vss                                       clock_buffer
xdivider clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 ctrl_clk vdd vss   divider

*-------------------------------------------------------------------------------
* Phase decode and non-overlap
*-------------------------------------------------------------------------------

* every counter output drives exactly two shaper inputs
xdac     trim0 trim1 trim2 trim3 nbias vdd vss   trim_dac
xshape0  qb3 qb0 nbias p0 vdd vss   pulse_shaper
xshape1  q0  qb1 nbias p1 vdd vss   pulse_shaper
xshape2  q1  qb2 nbias p2 vdd vss   pulse_shaper
xshape3  q2  qb3 nbias p3 vdd vss   pulse_shaper
xshape4  q3  q0  nbias p4 vdd vss   pulse_shaper
xshape5  qb0 q1  nbias p5 vdd vss   pulse_shaper
xshape6  qb1 q2  nbias p6 vdd vss   pulse_shaper
xshape7  qb2 q3  nbias p7 vdd vss   pulse_shaper

*-------------------------------------------------------------------------------
* Gate drivers
*-------------------------------------------------------------------------------

xdrive0  p0 bypass gb0 vdd vss   gate_driver
xdrive1  p1 bypass gb1 vdd vss   gate_driver
xdrive2  p2 bypass gb2 vdd vss   gate_driver
xdrive3  p3 bypass gb3 vdd vss   gate_driver
xdrive4  p4 bypass gb4 vdd vss   gate_driver
xdrive5  p5 bypass gb5 vdd vss   gate_driver
xdrive6  p6 bypass gb6 vdd vss   gate_driver
xdrive7  p7 bypass gb7 vdd vss   gate_driver

*-------------------------------------------------------------------------------
* Switches, capacitors and bias
*-------------------------------------------------------------------------------

xcore    rf_in rf_out gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss   core
xbias    rf_in vdd vss                                          bias

.ends notch
