*-------------------------------------------------------------------------------
* gate_driver.spice  Bypass gate and tapered switch-gate driver
*-------------------------------------------------------------------------------

.subckt gate_driver in bypass out vdd vss

*-------------------------------------------------------------------------------
* Bypass gate
*-------------------------------------------------------------------------------

* Kept small because a restoring inverter of pulse_shaper drives in. The in
* pMOS sits next to the output, so the stack node stays charged while bypass
* is low and a falling in charges only the output.
xnor_pby    nor_mid bypass  vdd     vdd     sg13_lv_pmos  w=4u      l=0.13u   ng=1    $ series pair, four times the nMOS
xnor_pin    nor     in      nor_mid vdd     sg13_lv_pmos  w=4u      l=0.13u   ng=1
xnor_nin    nor     in      vss     vss     sg13_lv_nmos  w=2u      l=0.13u   ng=1    $ starts every phase, twice the area of the bypass nMOS
xnor_nby    nor     bypass  vss     vss     sg13_lv_nmos  w=1u      l=0.13u   ng=1

*-------------------------------------------------------------------------------
* Tapered inverters
*-------------------------------------------------------------------------------

xinv1_p     mid     nor     vdd     vdd     sg13_lv_pmos  w=8u      l=0.13u   ng=2    $ fanout 2.5 a stage, set by the gate edge
xinv1_n     mid     nor     vss     vss     sg13_lv_nmos  w=4u      l=0.13u   ng=1

xinv2_p     out     mid     vdd     vdd     sg13_lv_pmos  w=32u     l=0.13u   ng=8
xinv2_n     out     mid     vss     vss     sg13_lv_nmos  w=16u     l=0.13u   ng=4

.ends gate_driver
