.. Written by scripts/gap_budget.tcl (make gap-budget), do not edit.
.. Run of commit 8f7608e, whose cells were last changed in commit 10d9e56.

Gap mismatch budget
===================

The handover gap k is the time from switch k opening to switch k+1 closing,
read where gates g0 to g7 of the core cross half the supply. Both edges of a
handover start on one counter edge, which reaches the two paths through the
true and complement outputs of one counter stage, and each path then passes
its pulse shaper, its gate driver and the last stage in the core. This
budget gives the part of the gap sigma that each device of those paths adds
through the kit's mismatch, against the gap-matching budget of 4 ps sigma a
gap (design review, finding R16).

1. Runs
-------

Every figure comes from the schematic of every block, the core included, at
tt, 1.20 V and 27 C, with fs = 250 MHz and trim code 8, on the kit's typical
models without mismatch. The sign-off simulates the extracted core instead,
so the wiring capacitance of the drawn phase lines and top plates is not in
these figures.

Each device was perturbed in its own run in three ways: a 10 mV source in
series with its gate (lowering an nMOS gate and raising a pMOS gate, so
either device conducts less), its length 2 nm longer and its width 4 nm
wider. The change of the gaps was scaled to one sigma of the kit's draws for
that device. The current factor was taken as the width change that moves the
current alike. Path devices were perturbed three at a time in paths 1, 3 and
5, and counter-stage devices in stages 0, 1 and 2, whose netlists are
identical and whose gaps do not overlap. The trim DAC devices act on all
eight gaps through nbias alone, so each was perturbed in an operating point
of the DAC, and the shift of nbias was converted with the gap change of a 10
mV step on nbias. The sensitivity runs settle for 12 ns and are read over
the period after it, against the same period of the nominal run.

The kit's mismatch figures used are listed in the table below.

======  ================  ====================  =====  =====
Device  Threshold, mV um  Current factor, % um  L, nm  W, nm
======  ================  ====================  =====  =====
nMOS    3.90              0.50                  2      4
pMOS    2.20              0.33                  2      4
======  ================  ====================  =====  =====

Threshold and current factor scale with one over the square root of the
drawn area. Length and width are absolute draws, one for each instance
whatever its fingers.

2. Nominal gaps
---------------

The nominal gaps were read in the period that starts 20 ns after the start
and compared with a run that settles for 60 ns, as listed in the table
below.

========  =======  ===============  ==============
Handover  Gap, ps  After 60 ns, ps  Difference, ps
========  =======  ===============  ==============
0 to 1    20.94    21.09            -0.151
1 to 2    20.96    21.12            -0.150
2 to 3    20.61    20.72            -0.106
3 to 4    20.23    20.36            -0.127
4 to 5    18.16    18.27            -0.108
5 to 6    18.23    18.31            -0.087
6 to 7    17.98    18.10            -0.116
7 to 0    19.02    19.18            -0.165
========  =======  ===============  ==============

The largest difference is 0.165 ps, so the gaps are settled within 0.17 ps
only. Gaps 0 to 3 follow a rising counter edge and gaps 4 to 7 a falling
one.

3. Contributors
---------------

Every device of the study is listed in the table below, largest share first.
The share is the device's part of the gap sigma averaged over the eight
gaps, counting its copies in the macro (eight for a path device, four for a
counter-stage device, one for a DAC device), and the four columns before it
are the parts of its threshold, current factor, length and width. The node
is the one whose edge the device decides, with the slew at half the supply
in the nominal run, and Edge names the gap edge that the device moves most.
DAC devices move all eight gaps alike.

====  =================  =====  =====  ==  ===============  ==========  ========  ======  ==========  =====  =====  =========
Rank  Device             W, um  L, um  ng  Node             Slew, V/ns  Edge      Vt, ps  Factor, ps  L, ps  W, ps  Share, ps
====  =================  =====  =====  ==  ===============  ==========  ========  ======  ==========  =====  =====  =========
1     xdac.xdiode_s      3.20   0.50   1   nbias            DC          common    2.11    0.29        0.05   0.09   2.14
2     xdrive1.xinv1_p    8.00   0.13   2   xdrive1.mid      14.8 rise   leading   0.26    0.55        1.49   0.08   1.61
3     xcore.xlast1_p     84.00  0.13   12  xcore.g1         40.9 rise   leading   0.03    1.39        0.60   0.07   1.52
4     xdivider.xmnb0     1.00   0.13   1   qb0              7.7 fall    rising    1.07    0.57        0.09   0.17   1.23
5     xshape1.xtrip_p    4.00   0.13   1   xshape1.late_a   16.8 rise   leading   0.47    0.06        1.05   0.01   1.15
6     xdrive1.xinv2_p    32.00  0.13   8   gb1              19.5 rise   trailing  0.08    0.03        1.14   0.00   1.15
7     xdrive1.xnor_pin   4.00   0.13   1   xdrive1.nor      13.0 rise   trailing  0.31    0.14        1.09   0.03   1.14
8     xdivider.xmnq0     1.00   0.13   1   q0               8.5 fall    falling   0.90    0.61        0.07   0.18   1.11
9     xshape1.xinv_b1_p  4.00   0.13   1   xshape1.nb       19.2 rise   trailing  0.33    0.21        0.94   0.05   1.02
10    xdrive1.xnor_nin   2.00   0.13   1   xdrive1.nor      21.5 fall   leading   0.89    0.31        0.10   0.06   0.95
11    xdivider.xmpq0     2.00   0.13   1   q0               8.4 rise    rising    0.31    0.21        0.82   0.06   0.90
12    xshape1.xsrc_a     32.00  0.50   8   xshape1.ramp     9.4 fall    leading   0.78    0.36        0.02   0.04   0.86
13    xdivider.xmpb0     2.00   0.13   1   qb0              8.1 rise    falling   0.32    0.13        0.75   0.04   0.83
14    xdrive1.xnor_pby   4.00   0.13   1   xdrive1.nor      13.0 rise   trailing  0.14    0.25        0.77   0.05   0.82
15    xshape1.xnor_p2    4.00   0.13   1   p1               19.1 rise   leading   0.24    0.04        0.78   0.01   0.81
16    xshape1.xsw_a      6.00   0.13   2   xshape1.ramp     9.4 fall    leading   0.58    0.55        0.05   0.06   0.80
17    xdrive1.xinv1_n    4.00   0.13   1   xdrive1.mid      14.4 fall   trailing  0.72    0.23        0.16   0.03   0.78
18    xdrive1.xinv2_n    16.00  0.13   4   gb1              21.5 fall   leading   0.26    0.68        0.23   0.05   0.77
19    xshape1.xinv_b3_p  4.00   0.13   1   xshape1.late_bn  37.5 rise   trailing  0.16    0.09        0.63   0.02   0.66
20    xdivider.xmnm0     0.50   0.13   1   xdivider.m0      19.7 fall   rising    0.58    0.19        0.01   0.08   0.62
21    xshape1.xinv_a_n   2.00   0.13   1   xshape1.late_an  37.7 fall   leading   0.54    0.08        0.02   0.02   0.55
22    xshape1.xnor_p1    4.00   0.13   1   p1               19.1 rise   leading   0.11    0.14        0.51   0.03   0.55
23    xshape1.xnor_n2    2.00   0.13   1   p1               31.7 fall   trailing  0.49    0.21        0.09   0.04   0.54
24    xshape1.xinv_b1_n  2.00   0.13   1   xshape1.nb       19.2 rise   trailing  0.05    0.52        0.08   0.11   0.53
25    xshape1.xtrip_n    6.00   0.13   1   xshape1.late_a   16.8 rise   leading   0.12    0.29        0.39   0.03   0.50
26    xdac.xref_on       1.00   1.20   1   nbias            DC          common    0.29    0.26        0.08   0.23   0.46
27    xdivider.xmnx0     0.75   0.13   1   qb0              8.1 rise    falling   0.33    0.08        0.05   0.03   0.34
28    xshape1.xinv_b2_n  4.80   0.13   2   xshape1.nbb      32.1 fall   trailing  0.31    0.10        0.09   0.01   0.34
29    xshape1.xpre_a     2.00   0.13   1   xshape1.ramp     9.4 fall    leading   0.02    0.29        0.11   0.09   0.32
30    xdivider.xmny0     0.75   0.13   1   q0               8.4 rise    rising    0.27    0.06        0.02   0.02   0.28
31    xdivider.xmpx0     1.50   0.13   1   qb0              7.7 fall    rising    0.12    0.06        0.15   0.02   0.20
32    xdivider.xmpt0     1.00   0.13   1   xdivider.t0      11.4 rise   rising    0.07    0.05        0.14   0.02   0.17
33    xdivider.xmpy0     1.50   0.13   1   q0               8.5 fall    falling   0.10    0.05        0.10   0.02   0.16
34    xcore.xlast1_n     28.00  0.13   4   xcore.g1         39.1 fall   trailing  0.11    0.03        0.09   0.00   0.14
35    xshape1.xinv_a_p   2.00   0.13   1   xshape1.late_an  37.7 fall   leading   0.01    0.07        0.11   0.02   0.14
36    xshape1.xinv_b2_p  2.40   0.13   1   xshape1.nbb      32.1 fall   trailing  0.01    0.04        0.12   0.01   0.13
37    xdivider.xmpm0     2.00   0.13   1   xdivider.m0      31.3 rise   falling   0.04    0.04        0.11   0.01   0.13
38    xdac.xleg_base     6.00   2.00   6   nbias            DC          common    0.12    0.02        0.03   0.02   0.13
39    xdivider.xmnt0     1.00   0.13   1   xdivider.t0      22.8 fall   falling   0.11    0.03        0.01   0.01   0.12
40    xdac.xleg_2        4.00   2.00   4   nbias            DC          common    0.10    0.02        0.02   0.02   0.10
41    xshape1.xnor_n1    1.00   0.13   1   p1               19.1 rise   leading   0.01    0.09        0.04   0.03   0.10
42    xdac.xdiode_p      60.00  2.00   30  nbias            DC          common    0.07    0.02        0.05   0.00   0.09
43    xdac.xleg_1        2.00   2.00   2   nbias            DC          common    0.07    0.01        0.01   0.02   0.07
44    xshape1.xinv_b3_n  2.00   0.13   1   xshape1.late_bn  37.5 rise   trailing  0.00    0.05        0.03   0.01   0.06
45    xdac.xleg_0        1.00   2.00   1   nbias            DC          common    0.05    0.01        0.00   0.02   0.05
46    xdrive1.xnor_nby   1.00   0.13   1   xdrive1.nor      13.0 rise   trailing  0.00    0.04        0.00   0.01   0.04
47    xdac.xsw_base      2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
48    xdac.xsw_2         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
49    xdac.xsw_1         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
50    xdac.xsw_0         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
51    xdac.xsw_3         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
52    xdac.xleg_3        8.00   2.00   8   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
====  =================  =====  =====  ==  ===============  ==========  ========  ======  ==========  =====  =====  =========

4. Total
--------

The sigma of one gap is the root sum of squares of the shares of the path
and counter-stage devices, where each path device is counted for both paths
of a handover. The totals are listed in the table below.

=========================================  =========
Part                                       Sigma, ps
=========================================  =========
Path devices, both paths                   4.11
Counter stage, rising edge (gaps 0 to 3)   2.39
Counter stage, falling edge (gaps 4 to 7)  2.03
One gap, rising counter edge               4.75
One gap, falling counter edge              4.58
One gap, mean of the eight                 4.67
Budget                                     4.0
Trim DAC, common to all gaps               2.20
=========================================  =========

The mean gap sigma of 4.67 ps is over the budget of 4 ps. The trim DAC
moves all eight gaps together, so its part adds no spread between them,
but it moves the mean gap, which the clock lines at 8 fs and its
multiples at the antenna port follow.

5. Checks
---------

In every sensitivity run the gaps that no perturbed device decides moved by
at most 0.170 ps. This bounds the numerical noise, and the coupling of a
shaper's input devices, which load a counter output that also feeds another
shaper, into a gap that they do not own. That coupling is not in the shares.

The largest path and counter-stage devices were run once more with the
threshold step at all three places at once, read over three periods, and the
largest DAC device was run directly. The gap changes are listed in the table
below, and for the DAC device the mean change of the eight gaps beside the
one that the study takes through nbias.

=========================  ===============  ====  ==============  =================
Run                        Window from, ns  Gaps  Change, ps      Through nbias, ps
=========================  ===============  ====  ==============  =================
xdrive1.xinv1_p, Vt        12               0, 1  1.216, 0.118
xdrive1.xinv1_p, Vt        16               0, 1  1.204, 0.119
xdrive1.xinv1_p, Vt        20               0, 1  1.197, 0.119
xdrive1.xinv1_p, Vt        12               2, 3  1.145, 0.122
xdrive1.xinv1_p, Vt        16               2, 3  1.146, 0.105
xdrive1.xinv1_p, Vt        20               2, 3  1.146, 0.105
xdrive1.xinv1_p, Vt        12               4, 5  1.165, 0.143
xdrive1.xinv1_p, Vt        16               4, 5  1.153, 0.143
xdrive1.xinv1_p, Vt        20               4, 5  1.147, 0.143
xdivider.xmnb0, Vt         12               0, 4  -1.399, -0.011
xdivider.xmnb0, Vt         16               0, 4  -1.403, -0.011
xdivider.xmnb0, Vt         20               0, 4  -1.399, -0.011
xdivider.xmnb1, Vt         12               1, 5  -1.475, -0.008
xdivider.xmnb1, Vt         16               1, 5  -1.490, -0.008
xdivider.xmnb1, Vt         20               1, 5  -1.418, -0.008
xdivider.xmnb2, Vt         12               2, 6  -1.520, -0.005
xdivider.xmnb2, Vt         16               2, 6  -1.404, -0.008
xdivider.xmnb2, Vt         20               2, 6  -1.396, -0.007
xdac.xdiode_s, Vt, direct  12               all   -6.845          -6.854
xdac.xdiode_s, Vt, direct  20               all   -6.881          -6.854
=========================  ===============  ====  ==============  =================

6. Not covered
--------------

The following were not measured and are not in the totals:

* mismatch of the ramp and load capacitors of the shaper (cap_cmim, xcap_a
  and xload_b) and of the DAC decoupling capacitor,
* the flip-flops of the counter, whose output node drives both the true and
  the complement output, so they move both edges of a handover alike,
* the load inverters on the counter outputs, the clock buffer and the
  switches, which load the nodes but decide no edge of a gap,
* the extracted core, the other corners and the other trim codes,
* the gate capacitance that a current-factor draw, unlike a width draw, does
  not change.

Every sensitivity is one step in one direction, so a gap that responds
unevenly to a draw is taken as linear. The current factor is read from
the width step, which on a wide device moves the current by less than
0.01 %, so its factor part there is the run's noise floor scaled up.

7. Cost
-------

The study took 17.2 CPU minutes in 47 simulations, the signoff run for the
corner's header included, with at most three ngspice runs at a time, and
10.8 minutes of wall time.
