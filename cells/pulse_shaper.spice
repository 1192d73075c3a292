*-------------------------------------------------------------------------------
* pulse_shaper.spice  Phase decode with trimmed leading-edge delay
*-------------------------------------------------------------------------------

.subckt pulse_shaper a b nbias out vdd vss

*-------------------------------------------------------------------------------
* Leading edge, starved ramp after a
*-------------------------------------------------------------------------------

* The ramp falls from vdd while a is high, at the current of the shared bias
xpre_a     ramp     a        vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xcap_a     ramp     vss      cap_cmim      w=2.4u   l=2.4u                      $ sets the code 0 gap, with the trip gates
xsw_a      ramp     a        nsw      vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2
xsrc_a     nsw      nbias    vss      vss  sg13_lv_nmos  w=32u    l=0.5u   ng=8  $ 16 um2 for a 0.4 ps share of the gap sigma

* The trip nMOS is three times the usual width, so the trip point falls at the
* fast corner and rises at the slow one. The longer swing at ff keeps its
* code 0 gap beside tt, where the ramp alone would shorten more than the
* trailing inverters.
xtrip_p    late_a   ramp     vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xtrip_n    late_a   ramp     vss      vss  sg13_lv_nmos  w=6u     l=0.13u  ng=1
xinv_a_p   late_an  late_a   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xinv_a_n   late_an  late_a   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1  $ twice the area of a 1 um device, for the decode edge

*-------------------------------------------------------------------------------
* Trailing edge, fixed delay after b
*-------------------------------------------------------------------------------

xinv_b1_p  nb       b        vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xinv_b1_n  nb       b        vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1
xinv_b2_p  nbb      nb       vdd      vdd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1
xinv_b2_n  nbb      nb       vss      vss  sg13_lv_nmos  w=4.8u   l=0.13u  ng=2  $ four times the area, as it alone discharges the load
xload_b    nbb      vss      cap_cmim      w=3.7u   l=3.7u                      $ matches the trailing delay to the ramp at code 0
xinv_b3_p  late_bn  nbb      vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xinv_b3_n  late_bn  nbb      vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Decode, out = late a AND late b
*-------------------------------------------------------------------------------

* late_bn is steady low before each leading edge, so its pMOS sits on top and
* keeps the stack node charged
xnor_p1    nor_mid  late_bn  vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xnor_p2    out      late_an  nor_mid  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1
xnor_n1    out      late_an  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xnor_n2    out      late_bn  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1  $ ends every phase, twice the area of n1

.ends pulse_shaper
