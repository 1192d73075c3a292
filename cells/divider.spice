*-------------------------------------------------------------------------------
* divider.spice  Self-correcting Johnson counter, divide by eight
*-------------------------------------------------------------------------------

.subckt divider clk rst_n enable q0 q1 q2 q3 qb0 qb1 qb2 qb3 ctrl_clk vdd vss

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

* Route from each output to its two pulse shapers
xwq0   q0    vss   cparasitic  c=5f
xwq1   q1    vss   cparasitic  c=5f
xwq2   q2    vss   cparasitic  c=5f
xwq3   q3    vss   cparasitic  c=5f
xwqb0  qb0   vss   cparasitic  c=5f
xwqb1  qb1   vss   cparasitic  c=5f
xwqb2  qb2   vss   cparasitic  c=5f
xwqb3  qb3   vss   cparasitic  c=5f

*-------------------------------------------------------------------------------
* Complementary outputs, both taken from s
*-------------------------------------------------------------------------------

* A handover starts on one of q and qb and ends on the other, so their skew
* goes straight into the gap. Both come from the same node through one
* inverter delay each, the true side as two small inverters and the
* complement as a pass gate and an inverter, and a cross-coupled pair pulls
* the two outputs through their crossing together.
xmpm0  m0    s0    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnm0  m0    s0    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpq0  q0    m0    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnq0  q0    m0    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt0  t0    vss   s0    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt0  t0    vdd   s0    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpb0  qb0   t0    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnb0  qb0   t0    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpx0  qb0   q0    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ cross-coupled pair, three quarters of the output
xmnx0  qb0   q0    vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
xmpy0  q0    qb0   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmny0  q0    qb0   vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1

xmpm1  m1    s1    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnm1  m1    s1    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpq1  q1    m1    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnq1  q1    m1    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt1  t1    vss   s1    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt1  t1    vdd   s1    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpb1  qb1   t1    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnb1  qb1   t1    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpx1  qb1   q1    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ cross-coupled pair, three quarters of the output
xmnx1  qb1   q1    vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
xmpy1  q1    qb1   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmny1  q1    qb1   vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1

xmpm2  m2    s2    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnm2  m2    s2    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpq2  q2    m2    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnq2  q2    m2    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt2  t2    vss   s2    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt2  t2    vdd   s2    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpb2  qb2   t2    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnb2  qb2   t2    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpx2  qb2   q2    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ cross-coupled pair, three quarters of the output
xmnx2  qb2   q2    vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
xmpy2  q2    qb2   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmny2  q2    qb2   vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1

xmpm3  m3    s3    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnm3  m3    s3    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpq3  q3    m3    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnq3  q3    m3    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpt3  t3    vss   s3    vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
xmnt3  t3    vdd   s3    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpb3  qb3   t3    vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1
xmnb3  qb3   t3    vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
xmpx3  qb3   q3    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ cross-coupled pair, three quarters of the output
xmnx3  qb3   q3    vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
xmpy3  q3    qb3   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmny3  q3    qb3   vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Sequencer clock
*-------------------------------------------------------------------------------

* ctrl is clocked from q3 through two inverters, and every other output
* carries the same first inverter, so the eight outputs stay equally loaded.
* Five flip-flop clock pins hung on q3 alone spread the gaps by 50 ps at tt.
xmpk0  k0    q0    vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1  $ input stage of the kit's buf_1
xmnk0  k0    q0    vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpk1  k1    q1    vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnk1  k1    q1    vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpk2  k2    q2    vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnk2  k2    q2    vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpk3  k3    q3    vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnk3  k3    q3    vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpkb0 kb0   qb0   vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnkb0 kb0   qb0   vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpkb1 kb1   qb1   vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnkb1 kb1   qb1   vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpkb2 kb2   qb2   vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnkb2 kb2   qb2   vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1
xmpkb3 kb3   qb3   vdd   vdd  sg13_lv_pmos  w=0.84u l=0.13u  ng=1
xmnkb3 kb3   qb3   vss   vss  sg13_lv_nmos  w=0.55u l=0.13u  ng=1

xmpc   ctrl_clk k3 vdd   vdd  sg13_lv_pmos  w=1.12u l=0.13u  ng=1  $ output stage of buf_1, for one clock pin
xmnc   ctrl_clk k3 vss   vss  sg13_lv_nmos  w=0.74u l=0.13u  ng=1

.ends divider
