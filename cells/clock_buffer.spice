*-------------------------------------------------------------------------------
* clock_buffer.spice  Non-inverting squaring buffer for clk8
*-------------------------------------------------------------------------------

.subckt clock_buffer in out vdd vss

* Four inverters, so the rising edge of clk8 clocks the counter
xmp1   n1    in    vdd   vdd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1
xmn1   n1    in    vss   vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1

xmp2   n2    n1    vdd   vdd  sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
xmn2   n2    n1    vss   vss  sg13_lv_nmos  w=2.2u   l=0.13u  ng=1

xmp3   n3    n2    vdd   vdd  sg13_lv_pmos  w=10.0u  l=0.13u  ng=4
xmn3   n3    n2    vss   vss  sg13_lv_nmos  w=5.0u   l=0.13u  ng=2

xmp4   out   n3    vdd   vdd  sg13_lv_pmos  w=24.0u  l=0.13u  ng=8
xmn4   out   n3    vss   vss  sg13_lv_nmos  w=12.0u  l=0.13u  ng=4

.ends clock_buffer
