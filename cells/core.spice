*-------------------------------------------------------------------------------
* core.spice  Switches, path capacitors and last driver stages
*-------------------------------------------------------------------------------

.subckt core rf_in rf_out gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

*-------------------------------------------------------------------------------
* Path 0
*-------------------------------------------------------------------------------

xlast0_p    g0      gb0     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12   $ pMOS three times wider, so rise and fall match
xlast0_n    g0      gb0     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw0        rf_in   g0      t0      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20   $ 8.9 ohm at tt, even ng puts the shared drains on rf_in

xcap0_1     t0      rf_out  cap_cmim      w=27.83u  l=27.83u                          $ six units make 7.0 pF at cap_typ
xcap0_2     t0      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap0_3     t0      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap0_4     t0      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap0_5     t0      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap0_6     t0      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 1
*-------------------------------------------------------------------------------

xlast1_p    g1      gb1     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast1_n    g1      gb1     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw1        rf_in   g1      t1      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap1_1     t1      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap1_2     t1      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap1_3     t1      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap1_4     t1      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap1_5     t1      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap1_6     t1      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 2
*-------------------------------------------------------------------------------

xlast2_p    g2      gb2     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast2_n    g2      gb2     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw2        rf_in   g2      t2      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap2_1     t2      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap2_2     t2      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap2_3     t2      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap2_4     t2      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap2_5     t2      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap2_6     t2      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 3
*-------------------------------------------------------------------------------

xlast3_p    g3      gb3     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast3_n    g3      gb3     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw3        rf_in   g3      t3      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap3_1     t3      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap3_2     t3      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap3_3     t3      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap3_4     t3      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap3_5     t3      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap3_6     t3      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 4
*-------------------------------------------------------------------------------

xlast4_p    g4      gb4     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast4_n    g4      gb4     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw4        rf_in   g4      t4      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap4_1     t4      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap4_2     t4      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap4_3     t4      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap4_4     t4      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap4_5     t4      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap4_6     t4      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 5
*-------------------------------------------------------------------------------

xlast5_p    g5      gb5     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast5_n    g5      gb5     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw5        rf_in   g5      t5      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap5_1     t5      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap5_2     t5      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap5_3     t5      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap5_4     t5      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap5_5     t5      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap5_6     t5      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 6
*-------------------------------------------------------------------------------

xlast6_p    g6      gb6     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast6_n    g6      gb6     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw6        rf_in   g6      t6      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap6_1     t6      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap6_2     t6      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap6_3     t6      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap6_4     t6      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap6_5     t6      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap6_6     t6      rf_out  cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Path 7
*-------------------------------------------------------------------------------

xlast7_p    g7      gb7     vdd     vdd     sg13_lv_pmos  w=84u     l=0.13u   ng=12
xlast7_n    g7      gb7     vss     vss     sg13_lv_nmos  w=28u     l=0.13u   ng=4
xsw7        rf_in   g7      t7      vss     sg13_lv_nmos  w=100u    l=0.13u   ng=20

xcap7_1     t7      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap7_2     t7      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap7_3     t7      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap7_4     t7      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap7_5     t7      rf_out  cap_cmim      w=27.83u  l=27.83u
xcap7_6     t7      rf_out  cap_cmim      w=27.83u  l=27.83u

.ends core
