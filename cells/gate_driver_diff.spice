*-------------------------------------------------------------------------------
* gate_driver_diff.spice  Force gate and taper for four switch gates
*-------------------------------------------------------------------------------

.subckt gate_driver_diff in force_high force_low out vdd vss

*-------------------------------------------------------------------------------
* Static force input
*-------------------------------------------------------------------------------

* force_low is inverted here, so all eight drivers are the same circuit and
* only their static pins differ
xpass_p     pass    force_low vdd   vdd     sg13_lv_pmos  w=1u      l=0.13u   ng=1
xpass_n     pass    force_low vss   vss     sg13_lv_nmos  w=1u      l=0.13u   ng=1

*-------------------------------------------------------------------------------
* Force gate, front = NOT(force_high OR (in AND pass))
*-------------------------------------------------------------------------------

* The in pair is that of the single-ended bypass gate, so the pulse shaper
* sees the same load. The pass nMOS in series is twice as wide, so the
* leading edge loses little to it.
xfh_p       front_mid force_high vdd  vdd     sg13_lv_pmos  w=4u      l=0.13u   ng=1
xin_p       front   in      front_mid vdd     sg13_lv_pmos  w=4u      l=0.13u   ng=1
xpass_pp    front   pass    front_mid vdd     sg13_lv_pmos  w=4u      l=0.13u   ng=1
xin_n       front   in      in_mid  vss     sg13_lv_nmos  w=2u      l=0.13u   ng=1
xpass_pn    in_mid  pass    vss     vss     sg13_lv_nmos  w=4u      l=0.13u   ng=1
xfh_n       front   force_high vss  vss     sg13_lv_nmos  w=1u      l=0.13u   ng=1

*-------------------------------------------------------------------------------
* Tapered inverters
*-------------------------------------------------------------------------------

xinv1_p     mid     front   vdd     vdd     sg13_lv_pmos  w=16u     l=0.13u   ng=4    $ fanout about 3 a stage up to the last stage
xinv1_n     mid     front   vss     vss     sg13_lv_nmos  w=8u      l=0.13u   ng=2

xinv2_p     out     mid     vdd     vdd     sg13_lv_pmos  w=48u     l=0.13u   ng=12
xinv2_n     out     mid     vss     vss     sg13_lv_nmos  w=24u     l=0.13u   ng=6

.ends gate_driver_diff
