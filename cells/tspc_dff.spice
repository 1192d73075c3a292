*-------------------------------------------------------------------------------
* tspc_dff.spice  TSPC D flip-flop with asynchronous reset
*-------------------------------------------------------------------------------

.subckt tspc_dff d clk rst q qb vdd vss

*-------------------------------------------------------------------------------
* Input stage, transparent while clk is low
*-------------------------------------------------------------------------------
xmp1   p1    d     vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmp2   x     clk   p1    vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn1   x     d     vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Precharge and evaluate stage
*-------------------------------------------------------------------------------
* The reset device in the precharge stack keeps the reset pull-down from
* fighting the precharge while clk is low.
xmp3   p2    clk   vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
xmp4   y     rst   p2    vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
xmn2   y     x     n2    vss  sg13_lv_nmos  w=2.0u  l=0.13u  ng=2
xmn3   n2    clk   vss   vss  sg13_lv_nmos  w=2.0u  l=0.13u  ng=2
xmn4   y     rst   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Output stage, holds while clk is low
*-------------------------------------------------------------------------------
* The pull-down is also gated by d. Without it qn dips while y is still
* falling after a rising edge with d low, and that dip reaches q.
xmp5   qn    y     vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
xmn5   qn    clk   n3    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmn6   n3    y     n4    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmn7   n4    d     vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Output buffers
*-------------------------------------------------------------------------------
* q leads qb by one inverter. The divider takes both of its outputs from q.
xmp8   q     qn    vdd   vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2
xmn10  q     qn    vss   vss  sg13_lv_nmos  w=1.8u  l=0.13u  ng=1

xmp6   a     qn    vdd   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
xmn8   a     qn    vss   vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
xmp7   qb    a     vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmn9   qb    a     vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

.ends tspc_dff
