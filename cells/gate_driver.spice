*-------------------------------------------------------------------------------
* gate_driver.spice  Bypass gate and tapered switch-gate driver
*-------------------------------------------------------------------------------

.subckt gate_driver in bypass out vdd vss

* The kit draws a MOS length once an instance, whatever its width or fingers.
* A 2 nm draw moves a 0.13 um pMOS by 2.5 % of its current and a 0.15 um one
* by 1.7 %, so the pMOS that decide a gap edge are kept off minimum length
* where their load allows it.

*-------------------------------------------------------------------------------
* Bypass gate
*-------------------------------------------------------------------------------

* Kept small because a restoring inverter of pulse_shaper drives in. The in
* pMOS sits next to the output, so the stack node stays charged while bypass
* is low and a falling in charges only the output.
xnor_pby    nor_mid bypass  vdd     vdd     sg13_lv_pmos  w=6u      l=0.18u   ng=2    $ static, long and wide so its length draw moves the stack little
xnor_pin    nor     in      nor_mid vdd     sg13_lv_pmos  w=4.8u    l=0.15u   ng=2    $ length part cut by a third at the drive of 4 um by 0.13 um
xnor_nin    nor     in      vss     vss     sg13_lv_nmos  w=2.3u    l=0.2u    ng=1    $ starts every phase, 0.2 um keeps the gap over the corners
xnor_nby    nor     bypass  vss     vss     sg13_lv_nmos  w=1u      l=0.13u   ng=1

*-------------------------------------------------------------------------------
* Tapered inverters
*-------------------------------------------------------------------------------

xinv1_p     mid     nor     vdd     vdd     sg13_lv_pmos  w=8u      l=0.13u   ng=2    $ a longer channel loads nor more than it saves
xinv1_n     mid     nor     vss     vss     sg13_lv_nmos  w=4u      l=0.13u   ng=1

xinv2_p     out     mid     vdd     vdd     sg13_lv_pmos  w=25.6u   l=0.13u   ng=6    $ lighter on mid, so the first inverter's edge is faster
xinv2_n     out     mid     vss     vss     sg13_lv_nmos  w=12.8u   l=0.13u   ng=3

.ends gate_driver
