*-------------------------------------------------------------------------------
* trim_dac.spice  Four-bit trim current for the pulse shapers
*-------------------------------------------------------------------------------

.subckt trim_dac trim0 trim1 trim2 trim3 i0 i1 i2 i3 i4 i5 i6 i7 vdd vss

*-------------------------------------------------------------------------------
* Reference
*-------------------------------------------------------------------------------

xref       vdd      nref     vss      rppd          w=0.5u   l=186u   b=0        $ 8 uA at tt
xdiode_r   nref     nref     vss      vss  sg13_lv_nmos  w=2u     l=1u     ng=2
xmirror_r  pref     nref     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1  $ half the reference
xdiode_p   pref     pref     vdd      vdd  sg13_lv_pmos  w=6u     l=2u     ng=12 $ twelve leg units

*-------------------------------------------------------------------------------
* Legs
*-------------------------------------------------------------------------------

* A leg conducts while its trim bit is low, so code 0 gives the most current
* and the shortest delay. The base leg keeps the current ratio over the codes
* near 1.3, which keeps the 1/I steps of the delay even.
xleg_base  lbase    pref     vdd      vdd  sg13_lv_pmos  w=24u    l=2u     ng=48
xleg_0     leg0     pref     vdd      vdd  sg13_lv_pmos  w=0.5u   l=2u     ng=1
xleg_1     leg1     pref     vdd      vdd  sg13_lv_pmos  w=1u     l=2u     ng=2
xleg_2     leg2     pref     vdd      vdd  sg13_lv_pmos  w=2u     l=2u     ng=4
xleg_3     leg3     pref     vdd      vdd  sg13_lv_pmos  w=4u     l=2u     ng=8

xsw_base   nsum     vss      lbase    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xsw_0      nsum     trim0    leg0     vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xsw_1      nsum     trim1    leg1     vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xsw_2      nsum     trim2    leg2     vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xsw_3      nsum     trim3    leg3     vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Outputs, one to each pulse_shaper
*-------------------------------------------------------------------------------

xdiode_s   nsum     nsum     vss      vss  sg13_lv_nmos  w=4u     l=1u     ng=4
xout_0     i0       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1  $ a quarter of the leg sum
xout_1     i1       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_2     i2       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_3     i3       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_4     i4       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_5     i5       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_6     i6       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xout_7     i7       nsum     vss      vss  sg13_lv_nmos  w=1u     l=1u     ng=1

.ends trim_dac
