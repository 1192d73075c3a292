*-------------------------------------------------------------------------------
* single_pair.spice  Two single-ended cores, minus line four phases later
*-------------------------------------------------------------------------------

* Study stand-in with the name and pins of the product core, so that the
* differential notch cell drives it unchanged. Each gate bus takes two last
* stages, path k of the plus core and path k-4 of the minus core.
.subckt core_diff in_p in_n out_p out_n gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

xpos     in_p out_p gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss   core
xneg     in_n out_n gb4 gb5 gb6 gb7 gb0 gb1 gb2 gb3 vdd vss   core

.ends core_diff
