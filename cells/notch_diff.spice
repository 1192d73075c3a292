*-------------------------------------------------------------------------------
* notch_diff.spice  Differential eight-path notch with its clock path
*-------------------------------------------------------------------------------

.subckt notch_diff in_p in_n out_p out_n clk8 rst_n enable bypass trim0 trim1 trim2 trim3 ctrl_clk vdd vss

*-------------------------------------------------------------------------------
* Clock and divider
*-------------------------------------------------------------------------------

xclock   clk8 clk vdd vss                                       clock_buffer
xdivider clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 ctrl_clk vdd vss   divider

*-------------------------------------------------------------------------------
* Phase decode and non-overlap
*-------------------------------------------------------------------------------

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

* Bypass closes capacitors 0 to 3 between in_p and out_p and capacitors 4 to
* 7 between in_n and out_n. Closing all eight would short both ports.
xdrive0  p0 bypass vss    gb0 vdd vss   gate_driver_diff
xdrive1  p1 bypass vss    gb1 vdd vss   gate_driver_diff
xdrive2  p2 bypass vss    gb2 vdd vss   gate_driver_diff
xdrive3  p3 bypass vss    gb3 vdd vss   gate_driver_diff
xdrive4  p4 vss    bypass gb4 vdd vss   gate_driver_diff
xdrive5  p5 vss    bypass gb5 vdd vss   gate_driver_diff
xdrive6  p6 vss    bypass gb6 vdd vss   gate_driver_diff
xdrive7  p7 vss    bypass gb7 vdd vss   gate_driver_diff

*-------------------------------------------------------------------------------
* Switches, capacitors and bias
*-------------------------------------------------------------------------------

xcore    in_p in_n out_p out_n gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss   core_diff
xbias    in_p in_n out_p out_n vdd vss                                 bias_diff

.ends notch_diff
