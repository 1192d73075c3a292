*-------------------------------------------------------------------------------
* bias_diff.spice  Bias divider and feeds of the four differential ports
*-------------------------------------------------------------------------------

.subckt bias_diff in_p in_n out_p out_n vdd vss

*-------------------------------------------------------------------------------
* Divider
*-------------------------------------------------------------------------------

* The divider of the single-ended bias, a tap at vdd/6 over every resistor
* corner
xtop1       vdd     top1    vss     rppd          w=1u      l=38.65u  b=0     $ 10.0 k at res_typ
xtop2       top1    top2    vss     rppd          w=1u      l=38.65u  b=0
xtop3       top2    top3    vss     rppd          w=1u      l=38.65u  b=0
xtop4       top3    top4    vss     rppd          w=1u      l=38.65u  b=0
xtop5       top4    ref     vss     rppd          w=1u      l=38.65u  b=0
xbottom     ref     vss     vss     rppd          w=1u      l=38.65u  b=0

*-------------------------------------------------------------------------------
* Decoupling
*-------------------------------------------------------------------------------

xdecap1     ref     vss     cap_cmim      w=25u     l=25u                             $ 3.8 pF in all, four feeds kick it
xdecap2     ref     vss     cap_cmim      w=25u     l=25u
xdecap3     ref     vss     cap_cmim      w=25u     l=25u
xdecap4     ref     vss     cap_cmim      w=25u     l=25u

*-------------------------------------------------------------------------------
* Feeds, 30 k each
*-------------------------------------------------------------------------------

* Every switch terminal needs the bias, so the output ports are held too and
* the application AC-couples all four
xfin_p1     ref     fin_p1  vss     rppd          w=1u      l=38.65u  b=0
xfin_p2     fin_p1  fin_p2  vss     rppd          w=1u      l=38.65u  b=0
xfin_p3     fin_p2  in_p    vss     rppd          w=1u      l=38.65u  b=0
xfin_n1     ref     fin_n1  vss     rppd          w=1u      l=38.65u  b=0
xfin_n2     fin_n1  fin_n2  vss     rppd          w=1u      l=38.65u  b=0
xfin_n3     fin_n2  in_n    vss     rppd          w=1u      l=38.65u  b=0
xfout_p1    ref     fout_p1 vss     rppd          w=1u      l=38.65u  b=0
xfout_p2    fout_p1 fout_p2 vss     rppd          w=1u      l=38.65u  b=0
xfout_p3    fout_p2 out_p   vss     rppd          w=1u      l=38.65u  b=0
xfout_n1    ref     fout_n1 vss     rppd          w=1u      l=38.65u  b=0
xfout_n2    fout_n1 fout_n2 vss     rppd          w=1u      l=38.65u  b=0
xfout_n3    fout_n2 out_n   vss     rppd          w=1u      l=38.65u  b=0

.ends bias_diff
