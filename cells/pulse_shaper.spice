*-------------------------------------------------------------------------------
* pulse_shaper.spice  Phase decode with trimmed non-overlap delay
*-------------------------------------------------------------------------------

.subckt pulse_shaper a b ibias out vdd vss

*-------------------------------------------------------------------------------
* Leading-edge bias from trim_dac
*-------------------------------------------------------------------------------

xdiode_a   ibias    ibias    dsw_a    vdd  sg13_lv_pmos  w=1u     l=0.5u   ng=1  $ one unit of the starved source
xdsw_a     dsw_a    vss      vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  $ copies the switch drop at 1/8 width
xdecap_a   ibias    vdd      cap_cmim      w=18u    l=18u                       $ holds the gate against drain kicks

*-------------------------------------------------------------------------------
* Trailing-edge bias from a local reference
*-------------------------------------------------------------------------------

* The trailing edge waits on a starved stage of its own, biased by a copy of
* the trim_dac reference, so both edges move together over corners and only
* the difference between the two ramps is trimmed.
xref       vdd      nloc     vss      rppd          w=0.5u   l=186u   b=0        $ same resistor as trim_dac
xdiode_r   nloc     nloc     vss      vss  sg13_lv_nmos  w=2u     l=1u     ng=2  $ same diode as trim_dac
xmirror_r  pbias    nloc     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xdiode_b   pbias    pbias    dsw_b    vdd  sg13_lv_pmos  w=1u     l=0.5u   ng=1
xdsw_b     dsw_b    vss      vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xdecap_b   pbias    vdd      cap_cmim      w=18u    l=18u

*-------------------------------------------------------------------------------
* Leading edge, delayed copy of a
*-------------------------------------------------------------------------------

xinv_a_p   na       a        vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinv_a_n   na       a        vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

xsw_a      psw_a    na       vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xsrc_a     ramp_a   ibias    psw_a    vdd  sg13_lv_pmos  w=8u     l=0.5u   ng=8  $ eight units, ramp current
xpull_a    ramp_a   na       vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xcap_a     ramp_a   vss      cap_cmim      w=3u     l=3u

xres_a_p   late_an  ramp_a   vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1  $ threshold near vdd - |vth_p|
xres_a_n   late_an  ramp_a   vss      vss  sg13_lv_nmos  w=0.3u   l=1u     ng=1

*-------------------------------------------------------------------------------
* Trailing edge, delayed copy of b
*-------------------------------------------------------------------------------

xsw_b      psw_b    b        vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xsrc_b     ramp_b   pbias    psw_b    vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=10
xpull_b    ramp_b   b        vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xcap_b     ramp_b   vss      cap_cmim      w=3u     l=3u

xres_b_p   late_b   ramp_b   vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xres_b_n   late_b   ramp_b   vss      vss  sg13_lv_nmos  w=0.3u   l=1u     ng=1

xinv_b_p   late_bn  late_b   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xinv_b_n   late_bn  late_b   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Decode, out = late a AND late b
*-------------------------------------------------------------------------------

xnor_p1    nor_mid  late_an  vdd      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1
xnor_p2    out      late_bn  nor_mid  vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1
xnor_n1    out      late_an  vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
xnor_n2    out      late_bn  vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1

.ends pulse_shaper
