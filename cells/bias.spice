*-------------------------------------------------------------------------------
* bias.spice  Switch-terminal bias divider and feed
*-------------------------------------------------------------------------------

.subckt bias rf_in vdd vss

*-------------------------------------------------------------------------------
* Divider
*-------------------------------------------------------------------------------

* Every resistor is the same 10 k unit, so the tap sits at vdd/6 over every
* resistor corner and only the current follows the sheet resistance.
xtop1       vdd     top1    vss     rppd          w=1u      l=38.65u  b=0     $ 10.0 k at res_typ
xtop2       top1    top2    vss     rppd          w=1u      l=38.65u  b=0
xtop3       top2    top3    vss     rppd          w=1u      l=38.65u  b=0
xtop4       top3    top4    vss     rppd          w=1u      l=38.65u  b=0
xtop5       top4    ref     vss     rppd          w=1u      l=38.65u  b=0
xbottom     ref     vss     vss     rppd          w=1u      l=38.65u  b=0

*-------------------------------------------------------------------------------
* Decoupling
*-------------------------------------------------------------------------------

xdecap1     ref     vss     cap_cmim      w=25u     l=25u                             $ 1.9 pF, 16 ns with the 8.3 k divider
xdecap2     ref     vss     cap_cmim      w=25u     l=25u

*-------------------------------------------------------------------------------
* Feed into rf_in
*-------------------------------------------------------------------------------

xfeed1      ref     feed1   vss     rppd          w=1u      l=38.65u  b=0     $ 30 k, still 27 k at res_bcs
xfeed2      feed1   feed2   vss     rppd          w=1u      l=38.65u  b=0
xfeed3      feed2   rf_in   vss     rppd          w=1u      l=38.65u  b=0

.ends bias
