*-------------------------------------------------------------------------------
* clock_buffer.spice  Non-inverting squaring buffer for clk8
*-------------------------------------------------------------------------------

.subckt clock_buffer in out vdd vss

* Four inverters, so the rising edge of clk8 clocks the counter
xmp1   n1    in    vdd   vdd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1
xmn1   n1    in    vss   vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1

xmp2   n2    n1    vdd   vdd  sg13_lv_pmos  w=6.0u   l=0.13u  ng=2
xmn2   n2    n1    vss   vss  sg13_lv_nmos  w=3.0u   l=0.13u  ng=1

xmp3   n3    n2    vdd   vdd  sg13_lv_pmos  w=18.0u  l=0.13u  ng=6
xmn3   n3    n2    vss   vss  sg13_lv_nmos  w=9.0u   l=0.13u  ng=3

xmp4   out   n3    vdd   vdd  sg13_lv_pmos  w=40.0u  l=0.13u  ng=10  $ sized on the 40 ps edge at ss_cold
xmn4   out   n3    vss   vss  sg13_lv_nmos  w=20.0u  l=0.13u  ng=5

.ends clock_buffer
