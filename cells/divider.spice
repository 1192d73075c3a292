*-------------------------------------------------------------------------------
* divider.spice  Self-correcting Johnson counter, divide by eight
*-------------------------------------------------------------------------------

.subckt divider clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss

*-------------------------------------------------------------------------------
* Reset, held unless rst_n and enable are both high
*-------------------------------------------------------------------------------
xmpr1  rst   rst_n  vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmpr2  rst   enable vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnr1  rst   rst_n  nr    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmnr2  nr    enable vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Self-correcting feedback, d0 = NOR(s3, s2 AND sb1)
*-------------------------------------------------------------------------------
* Sends every illegal state back to the legal loop within five edges, and
* equals NOT s3 on the eight legal states.
xmpf1  pf    s3     vdd   vdd  sg13_lv_pmos  w=3.0u  l=0.13u  ng=2
xmpf2  d0    s2     pf    vdd  sg13_lv_pmos  w=3.0u  l=0.13u  ng=2
xmpf3  d0    sb1    pf    vdd  sg13_lv_pmos  w=3.0u  l=0.13u  ng=2
xmnf1  d0    s3     vss   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
xmnf2  d0    s2     nf    vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1
xmnf3  nf    sb1    vss   vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Counter
*-------------------------------------------------------------------------------
xff0   d0    clk   rst   s0    sb0   vdd  vss  tspc_dff
xff1   s0    clk   rst   s1    sb1   vdd  vss  tspc_dff
xff2   s1    clk   rst   s2    sb2   vdd  vss  tspc_dff
xff3   s2    clk   rst   s3    sb3   vdd  vss  tspc_dff

* Clock net wire load across the four flip-flops
xwclk  clk   vss   cparasitic  c=10f

*-------------------------------------------------------------------------------
* Output inverters, one size for all eight
*-------------------------------------------------------------------------------
xmpo0  q0    sb0   vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno0  q0    sb0   vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo1  q1    sb1   vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno1  q1    sb1   vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo2  q2    sb2   vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno2  q2    sb2   vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo3  q3    sb3   vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno3  q3    sb3   vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

* q0 to q3 come one inverter later than qb0 to qb3 inside the flip-flop, so
* each qb output takes a pass gate first to line its edges up with q.
xmpt0  t0    vss   s0    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt0  t0    vdd   s0    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt1  t1    vss   s1    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt1  t1    vdd   s1    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt2  t2    vss   s2    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt2  t2    vdd   s2    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt3  t3    vss   s3    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt3  t3    vdd   s3    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

xmpo4  qb0   t0    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno4  qb0   t0    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo5  qb1   t1    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno5  qb1   t1    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo6  qb2   t2    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno6  qb2   t2    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpo7  qb3   t3    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmno7  qb3   t3    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

.ends divider
