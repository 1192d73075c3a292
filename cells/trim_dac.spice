*-------------------------------------------------------------------------------
* trim_dac.spice  Four-bit trim bias for the pulse shapers
*-------------------------------------------------------------------------------

.subckt trim_dac trim0 trim1 trim2 trim3 nbias vdd vss

*-------------------------------------------------------------------------------
* Reference
*-------------------------------------------------------------------------------

* An nMOS held on by vdd sets the current, so the ramp follows the drive of
* the inverters that time the trailing edge over process, supply and
* temperature. A minimum length leaves the fast corner in deeper overlap
* and a long channel the slow one.
xref_on    pref     vdd      vss      vss  sg13_lv_nmos  w=1.0u   l=1.2u   ng=1   $ 105 uA at tt, 0.8 % current sigma
xdiode_p   pref     pref     vdd      vdd  sg13_lv_pmos  w=60u    l=2u     ng=30  $ sixty leg units

*-------------------------------------------------------------------------------
* Legs
*-------------------------------------------------------------------------------

* A leg conducts while its trim bit is low, so code 0 gives the most current
* and the shortest delay. The base leg of six units bounds the 1/I step at
* code 15 to a tenth of the delay there.
xleg_base  lbase    pref     vdd      vdd  sg13_lv_pmos  w=6u     l=2u     ng=6
xleg_0     leg0     pref     vdd      vdd  sg13_lv_pmos  w=1u     l=2u     ng=1
xleg_1     leg1     pref     vdd      vdd  sg13_lv_pmos  w=2u     l=2u     ng=2
xleg_2     leg2     pref     vdd      vdd  sg13_lv_pmos  w=4u     l=2u     ng=4
xleg_3     leg3     pref     vdd      vdd  sg13_lv_pmos  w=8u     l=2u     ng=8

xsw_base   nbias    vss      lbase    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xsw_0      nbias    trim0    leg0     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xsw_1      nbias    trim1    leg1     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xsw_2      nbias    trim2    leg2     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xsw_3      nbias    trim3    leg3     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1

*-------------------------------------------------------------------------------
* Shared bias of the eight starved sources
*-------------------------------------------------------------------------------

xdiode_s   nbias    nbias    vss      vss  sg13_lv_nmos  w=3.2u   l=0.5u   ng=1  $ a tenth of a shaper source, which moves all eight gaps
xdecap     nbias    vss      cap_cmim      w=20u    l=20u                       $ 0.6 pF against the ramp kicks

.ends trim_dac
