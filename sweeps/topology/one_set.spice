*-------------------------------------------------------------------------------
* one_set.spice  Sixteen input switches, output plates split
*-------------------------------------------------------------------------------

* Study stand-in with the name and pins of the product core, so that the
* differential notch cell drives it unchanged. Capacitor k takes in_p in
* phase k and in_n in phase k+4. Output plates 0 to 3 sit on out_p and 4 to
* 7 on out_n, with no output switches. Every switch has the switch and last
* stage of the single-ended core.
.subckt core_diff in_p in_n out_p out_n gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

*-------------------------------------------------------------------------------
* Capacitor 0, output plate on out_p
*-------------------------------------------------------------------------------

xlastp0_p   gp0     gb0     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12   $ pMOS three times wider, so rise and fall match
xlastp0_n   gp0     gb0     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn0_p   gn0     gb4     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn0_n   gn0     gb4     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp0       in_p    gp0     t0      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20   $ drains on the ports, as in the single-ended core
xswn0       in_n    gn0     t0      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap0_1     t0      out_p   cap_cmim      w=27.83u  l=27.83u                          $ six units make 7.0 pF at cap_typ
xcap0_2     t0      out_p   cap_cmim      w=27.83u  l=27.83u
xcap0_3     t0      out_p   cap_cmim      w=27.83u  l=27.83u
xcap0_4     t0      out_p   cap_cmim      w=27.83u  l=27.83u
xcap0_5     t0      out_p   cap_cmim      w=27.83u  l=27.83u
xcap0_6     t0      out_p   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 1, output plate on out_p
*-------------------------------------------------------------------------------

xlastp1_p   gp1     gb1     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp1_n   gp1     gb1     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn1_p   gn1     gb5     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn1_n   gn1     gb5     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp1       in_p    gp1     t1      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn1       in_n    gn1     t1      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap1_1     t1      out_p   cap_cmim      w=27.83u  l=27.83u
xcap1_2     t1      out_p   cap_cmim      w=27.83u  l=27.83u
xcap1_3     t1      out_p   cap_cmim      w=27.83u  l=27.83u
xcap1_4     t1      out_p   cap_cmim      w=27.83u  l=27.83u
xcap1_5     t1      out_p   cap_cmim      w=27.83u  l=27.83u
xcap1_6     t1      out_p   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 2, output plate on out_p
*-------------------------------------------------------------------------------

xlastp2_p   gp2     gb2     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp2_n   gp2     gb2     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn2_p   gn2     gb6     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn2_n   gn2     gb6     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp2       in_p    gp2     t2      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn2       in_n    gn2     t2      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap2_1     t2      out_p   cap_cmim      w=27.83u  l=27.83u
xcap2_2     t2      out_p   cap_cmim      w=27.83u  l=27.83u
xcap2_3     t2      out_p   cap_cmim      w=27.83u  l=27.83u
xcap2_4     t2      out_p   cap_cmim      w=27.83u  l=27.83u
xcap2_5     t2      out_p   cap_cmim      w=27.83u  l=27.83u
xcap2_6     t2      out_p   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 3, output plate on out_p
*-------------------------------------------------------------------------------

xlastp3_p   gp3     gb3     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp3_n   gp3     gb3     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn3_p   gn3     gb7     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn3_n   gn3     gb7     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp3       in_p    gp3     t3      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn3       in_n    gn3     t3      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap3_1     t3      out_p   cap_cmim      w=27.83u  l=27.83u
xcap3_2     t3      out_p   cap_cmim      w=27.83u  l=27.83u
xcap3_3     t3      out_p   cap_cmim      w=27.83u  l=27.83u
xcap3_4     t3      out_p   cap_cmim      w=27.83u  l=27.83u
xcap3_5     t3      out_p   cap_cmim      w=27.83u  l=27.83u
xcap3_6     t3      out_p   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 4, output plate on out_n
*-------------------------------------------------------------------------------

xlastp4_p   gp4     gb4     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp4_n   gp4     gb4     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn4_p   gn4     gb0     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn4_n   gn4     gb0     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp4       in_p    gp4     t4      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn4       in_n    gn4     t4      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap4_1     t4      out_n   cap_cmim      w=27.83u  l=27.83u
xcap4_2     t4      out_n   cap_cmim      w=27.83u  l=27.83u
xcap4_3     t4      out_n   cap_cmim      w=27.83u  l=27.83u
xcap4_4     t4      out_n   cap_cmim      w=27.83u  l=27.83u
xcap4_5     t4      out_n   cap_cmim      w=27.83u  l=27.83u
xcap4_6     t4      out_n   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 5, output plate on out_n
*-------------------------------------------------------------------------------

xlastp5_p   gp5     gb5     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp5_n   gp5     gb5     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn5_p   gn5     gb1     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn5_n   gn5     gb1     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp5       in_p    gp5     t5      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn5       in_n    gn5     t5      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap5_1     t5      out_n   cap_cmim      w=27.83u  l=27.83u
xcap5_2     t5      out_n   cap_cmim      w=27.83u  l=27.83u
xcap5_3     t5      out_n   cap_cmim      w=27.83u  l=27.83u
xcap5_4     t5      out_n   cap_cmim      w=27.83u  l=27.83u
xcap5_5     t5      out_n   cap_cmim      w=27.83u  l=27.83u
xcap5_6     t5      out_n   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 6, output plate on out_n
*-------------------------------------------------------------------------------

xlastp6_p   gp6     gb6     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp6_n   gp6     gb6     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn6_p   gn6     gb2     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn6_n   gn6     gb2     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp6       in_p    gp6     t6      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn6       in_n    gn6     t6      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap6_1     t6      out_n   cap_cmim      w=27.83u  l=27.83u
xcap6_2     t6      out_n   cap_cmim      w=27.83u  l=27.83u
xcap6_3     t6      out_n   cap_cmim      w=27.83u  l=27.83u
xcap6_4     t6      out_n   cap_cmim      w=27.83u  l=27.83u
xcap6_5     t6      out_n   cap_cmim      w=27.83u  l=27.83u
xcap6_6     t6      out_n   cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Capacitor 7, output plate on out_n
*-------------------------------------------------------------------------------

xlastp7_p   gp7     gb7     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastp7_n   gp7     gb7     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xlastn7_p   gn7     gb3     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlastn7_n   gn7     gb3     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xswp7       in_p    gp7     t7      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20
xswn7       in_n    gn7     t7      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap7_1     t7      out_n   cap_cmim      w=27.83u  l=27.83u
xcap7_2     t7      out_n   cap_cmim      w=27.83u  l=27.83u
xcap7_3     t7      out_n   cap_cmim      w=27.83u  l=27.83u
xcap7_4     t7      out_n   cap_cmim      w=27.83u  l=27.83u
xcap7_5     t7      out_n   cap_cmim      w=27.83u  l=27.83u
xcap7_6     t7      out_n   cap_cmim      w=27.83u  l=27.83u

.ends core_diff
