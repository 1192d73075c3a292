*-------------------------------------------------------------------------------
* core_diff.spice  Input and output switch sets, path capacitors, last stages
*-------------------------------------------------------------------------------

* Capacitor k takes in_p and out_p in phase k and in_n and out_n in phase
* k+4, so each phase gate drives four switches.

.subckt core_diff in_p in_n out_p out_n gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

*-------------------------------------------------------------------------------
* Phase 0 gate and capacitor 0
*-------------------------------------------------------------------------------

xlast0_p    g0      gb0     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20   $ three times the nMOS, so rise and fall match
xlast0_n    g0      gb0     vss     vss     sg13_lv_nmos  w=60u     l=0.13u   ng=8    $ fanout 1.6, kept small for power
xwg0        g0      vss     cparasitic    c=100f                              $ estimated gate line to four switches

xsip0       in_p    g0      a0      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22   $ widest within 6 mW at tt, for loss and S11 at 1.5 fs
xsin0       in_n    g4      a0      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22   $ drains on the ports, as in the single-ended core
xsop0       out_p   g0      b0      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson0       out_n   g4      b0      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa0        a0      vss     cparasitic    c=50f                               $ estimated plate wiring
xwb0        b0      vss     cparasitic    c=50f

xcap0_1      a0      b0      cap_cmim      w=27.83u  l=27.83u                          $ fourteen units make 16.3 pF at cap_typ, for S11 at 1.5 fs
xcap0_2      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_3      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_4      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_5      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_6      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_7      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_8      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_9      a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_10     a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_11     a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_12     a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_13     a0      b0      cap_cmim      w=27.83u  l=27.83u
xcap0_14     a0      b0      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 1 gate and capacitor 1
*-------------------------------------------------------------------------------

xlast1_p    g1      gb1     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast1_n    g1      gb1     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg1        g1      vss     cparasitic    c=100f

xsip1       in_p    g1      a1      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin1       in_n    g5      a1      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop1       out_p   g1      b1      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson1       out_n   g5      b1      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa1        a1      vss     cparasitic    c=50f
xwb1        b1      vss     cparasitic    c=50f

xcap1_1      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_2      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_3      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_4      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_5      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_6      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_7      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_8      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_9      a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_10     a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_11     a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_12     a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_13     a1      b1      cap_cmim      w=27.83u  l=27.83u
xcap1_14     a1      b1      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 2 gate and capacitor 2
*-------------------------------------------------------------------------------

xlast2_p    g2      gb2     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast2_n    g2      gb2     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg2        g2      vss     cparasitic    c=100f

xsip2       in_p    g2      a2      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin2       in_n    g6      a2      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop2       out_p   g2      b2      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson2       out_n   g6      b2      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa2        a2      vss     cparasitic    c=50f
xwb2        b2      vss     cparasitic    c=50f

xcap2_1      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_2      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_3      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_4      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_5      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_6      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_7      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_8      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_9      a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_10     a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_11     a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_12     a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_13     a2      b2      cap_cmim      w=27.83u  l=27.83u
xcap2_14     a2      b2      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 3 gate and capacitor 3
*-------------------------------------------------------------------------------

xlast3_p    g3      gb3     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast3_n    g3      gb3     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg3        g3      vss     cparasitic    c=100f

xsip3       in_p    g3      a3      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin3       in_n    g7      a3      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop3       out_p   g3      b3      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson3       out_n   g7      b3      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa3        a3      vss     cparasitic    c=50f
xwb3        b3      vss     cparasitic    c=50f

xcap3_1      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_2      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_3      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_4      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_5      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_6      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_7      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_8      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_9      a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_10     a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_11     a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_12     a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_13     a3      b3      cap_cmim      w=27.83u  l=27.83u
xcap3_14     a3      b3      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 4 gate and capacitor 4
*-------------------------------------------------------------------------------

xlast4_p    g4      gb4     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast4_n    g4      gb4     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg4        g4      vss     cparasitic    c=100f

xsip4       in_p    g4      a4      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin4       in_n    g0      a4      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop4       out_p   g4      b4      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson4       out_n   g0      b4      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa4        a4      vss     cparasitic    c=50f
xwb4        b4      vss     cparasitic    c=50f

xcap4_1      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_2      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_3      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_4      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_5      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_6      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_7      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_8      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_9      a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_10     a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_11     a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_12     a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_13     a4      b4      cap_cmim      w=27.83u  l=27.83u
xcap4_14     a4      b4      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 5 gate and capacitor 5
*-------------------------------------------------------------------------------

xlast5_p    g5      gb5     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast5_n    g5      gb5     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg5        g5      vss     cparasitic    c=100f

xsip5       in_p    g5      a5      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin5       in_n    g1      a5      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop5       out_p   g5      b5      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson5       out_n   g1      b5      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa5        a5      vss     cparasitic    c=50f
xwb5        b5      vss     cparasitic    c=50f

xcap5_1      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_2      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_3      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_4      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_5      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_6      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_7      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_8      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_9      a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_10     a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_11     a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_12     a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_13     a5      b5      cap_cmim      w=27.83u  l=27.83u
xcap5_14     a5      b5      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 6 gate and capacitor 6
*-------------------------------------------------------------------------------

xlast6_p    g6      gb6     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast6_n    g6      gb6     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg6        g6      vss     cparasitic    c=100f

xsip6       in_p    g6      a6      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin6       in_n    g2      a6      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop6       out_p   g6      b6      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson6       out_n   g2      b6      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa6        a6      vss     cparasitic    c=50f
xwb6        b6      vss     cparasitic    c=50f

xcap6_1      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_2      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_3      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_4      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_5      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_6      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_7      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_8      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_9      a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_10     a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_11     a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_12     a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_13     a6      b6      cap_cmim      w=27.83u  l=27.83u
xcap6_14     a6      b6      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Phase 7 gate and capacitor 7
*-------------------------------------------------------------------------------

xlast7_p    g7      gb7     vdd     vdd     sg13_lv_pmos  w=180u    l=0.13u   ng=20
xlast7_n    g7      gb7     vss     vss     sg13_lv_nmos  w=72u     l=0.13u   ng=8
xwg7        g7      vss     cparasitic    c=100f

xsip7       in_p    g7      a7      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsin7       in_n    g3      a7      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xsop7       out_p   g7      b7      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xson7       out_n   g3      b7      vss     sg13_lv_nmos  w=88u     l=0.13u   ng=22
xwa7        a7      vss     cparasitic    c=50f
xwb7        b7      vss     cparasitic    c=50f

xcap7_1      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_2      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_3      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_4      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_5      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_6      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_7      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_8      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_9      a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_10     a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_11     a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_12     a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_13     a7      b7      cap_cmim      w=27.83u  l=27.83u
xcap7_14     a7      b7      cap_cmim      w=27.83u  l=27.83u

*-------------------------------------------------------------------------------
* Port wiring
*-------------------------------------------------------------------------------

xwin_p      in_p    vss     cparasitic    c=100f                              $ estimated, each port runs past eight switches
xwin_n      in_n    vss     cparasitic    c=100f
xwout_p     out_p   vss     cparasitic    c=100f
xwout_n     out_n   vss     cparasitic    c=100f

.ends core_diff
