.. Written by scripts/gap_budget.tcl (make gap-budget), do not edit.
.. Run of commit 1f9a56c, whose cells were last changed in commit 4b32a67.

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
0 to 1    21.78    21.79            -0.005
1 to 2    21.83    21.84            -0.008
2 to 3    20.96    20.97            -0.007
3 to 4    21.33    21.34            -0.009
4 to 5    18.26    18.27            -0.003
5 to 6    18.27    18.27            -0.003
6 to 7    18.11    18.12            -0.003
7 to 0    19.49    19.51            -0.019
========  =======  ===============  ==============

The largest difference is 0.019 ps, so the gaps are settled within 0.1 ps.
Gaps 0 to 3 follow a rising counter edge and gaps 4 to 7 a falling one.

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
1     xdac.xdiode_s      1.60   0.25   1   nbias            DC          common    4.20    0.64        0.26   0.20   4.26
2     xdac.xmirror_r     1.00   1.00   1   nbias            DC          common    2.78    0.35        0.08   0.28   2.82
3     xdrive1.xnor_nin   1.00   0.13   1   xdrive1.nor      13.9 fall   leading   1.84    0.90        0.13   0.26   2.07
4     xdac.xdiode_r      2.00   1.00   2   nbias            DC          common    1.70    0.21        0.06   0.12   1.72
5     xshape1.xinv_b2_n  1.20   0.13   1   xshape1.nbb      14.7 fall   trailing  1.43    0.74        0.13   0.19   1.63
6     xdrive1.xinv1_p    8.00   0.13   2   xdrive1.mid      13.9 rise   leading   0.28    0.14        1.58   0.02   1.61
7     xshape1.xsrc_a     16.00  0.25   8   xshape1.ramp     7.0 fall    leading   1.54    0.11        0.35   0.01   1.58
8     xshape1.xnor_n2    1.00   0.13   1   p1               18.3 fall   trailing  1.36    0.70        0.12   0.20   1.55
9     xdivider.xmnb0     1.00   0.13   1   qb0              7.7 fall    rising    1.22    0.65        0.09   0.19   1.40
10    xdrive1.xnor_pin   4.00   0.13   1   xdrive1.nor      13.3 rise   trailing  0.38    0.09        1.26   0.02   1.32
11    xdivider.xmnq0     1.00   0.13   1   q0               8.5 fall    falling   1.15    0.40        0.08   0.12   1.22
12    xdrive1.xinv2_p    32.00  0.13   8   gb1              19.7 rise   trailing  0.09    0.11        1.21   0.01   1.22
13    xshape1.xinv_b1_p  4.00   0.13   1   xshape1.nb       24.3 rise   trailing  0.32    0.04        0.87   0.01   0.93
14    xshape1.xtrip_p    4.00   0.13   1   xshape1.late_a   20.9 rise   leading   0.42    0.03        0.82   0.01   0.92
15    xdrive1.xinv1_n    4.00   0.13   1   xdrive1.mid      14.0 fall   trailing  0.83    0.26        0.26   0.04   0.91
16    xshape1.xinv_b3_p  4.00   0.13   1   xshape1.late_bn  28.9 rise   trailing  0.25    0.04        0.86   0.01   0.90
17    xshape1.xinv_a_n   1.00   0.13   1   xshape1.late_an  28.4 fall   leading   0.84    0.29        0.05   0.08   0.89
18    xdrive1.xnor_pby   4.00   0.13   1   xdrive1.nor      13.3 rise   trailing  0.14    0.23        0.79   0.05   0.84
19    xshape1.xsw_a      6.00   0.13   2   xshape1.ramp     7.0 fall    leading   0.53    0.59        0.08   0.07   0.80
20    xdivider.xmpb0     2.00   0.13   1   qb0              8.0 rise    falling   0.26    0.26        0.68   0.08   0.78
21    xdivider.xmpq0     2.00   0.13   1   q0               8.2 rise    rising    0.26    0.15        0.71   0.05   0.77
22    xshape1.xnor_p2    4.00   0.13   1   p1               20.6 rise   leading   0.22    0.09        0.71   0.02   0.75
23    xcore.xlast1_p     84.00  0.13   12  xcore.g1         40.6 fall   trailing  0.03    0.08        0.53   0.00   0.54
24    xdac.xdiode_p      2.00   2.00   2   nbias            DC          common    0.45    0.10        0.06   0.12   0.48
25    xdivider.xmnm0     0.50   0.13   1   xdivider.m0      19.9 fall   rising    0.44    0.17        0.01   0.07   0.48
26    xshape1.xinv_b1_n  2.00   0.13   1   xshape1.nb       24.3 rise   trailing  0.06    0.44        0.08   0.09   0.46
27    xshape1.xnor_p1    4.00   0.13   1   p1               20.6 rise   leading   0.09    0.13        0.42   0.03   0.45
28    xdrive1.xinv2_n    16.00  0.13   4   gb1              20.6 fall   leading   0.25    0.15        0.24   0.01   0.38
29    xdivider.xmnx0     0.75   0.13   1   qb0              8.0 rise    falling   0.28    0.11        0.03   0.04   0.31
30    xdivider.xmny0     0.75   0.13   1   q0               8.5 fall    falling   0.29    0.06        0.04   0.02   0.30
31    xshape1.xpre_a     2.00   0.13   1   xshape1.ramp     7.0 fall    leading   0.01    0.23        0.12   0.07   0.27
32    xshape1.xtrip_n    2.00   0.13   1   xshape1.late_a   20.9 rise   leading   0.10    0.17        0.14   0.03   0.24
33    xdivider.xmpm0     2.00   0.13   1   xdivider.m0      33.4 rise   falling   0.09    0.03        0.20   0.01   0.22
34    xdivider.xmpx0     1.50   0.13   1   qb0              7.7 fall    rising    0.12    0.06        0.14   0.02   0.20
35    xshape1.xinv_b2_p  2.40   0.13   1   xshape1.nbb      14.7 fall   trailing  0.01    0.09        0.17   0.02   0.19
36    xshape1.xinv_a_p   2.00   0.13   1   xshape1.late_an  28.4 fall   leading   0.01    0.09        0.16   0.03   0.19
37    xdivider.xmpt0     1.00   0.13   1   xdivider.t0      11.0 rise   rising    0.08    0.06        0.15   0.03   0.18
38    xshape1.xinv_b3_n  2.00   0.13   1   xshape1.late_bn  28.9 rise   trailing  0.01    0.13        0.09   0.03   0.16
39    xcore.xlast1_n     28.00  0.13   4   xcore.g1         40.6 fall   trailing  0.11    0.04        0.10   0.00   0.15
40    xdivider.xmpy0     1.50   0.13   1   q0               8.5 fall    falling   0.11    0.03        0.09   0.01   0.15
41    xdac.xleg_base     6.00   2.00   6   nbias            DC          common    0.13    0.03        0.03   0.02   0.14
42    xshape1.xnor_n1    1.00   0.13   1   p1               20.6 rise   leading   0.01    0.11        0.06   0.03   0.13
43    xdivider.xmnt0     1.00   0.13   1   xdivider.t0      22.2 fall   falling   0.11    0.04        0.01   0.01   0.12
44    xdac.xleg_2        4.00   2.00   4   nbias            DC          common    0.10    0.02        0.02   0.02   0.11
45    xdac.xleg_1        2.00   2.00   2   nbias            DC          common    0.07    0.02        0.01   0.02   0.08
46    xdac.xleg_0        1.00   2.00   1   nbias            DC          common    0.05    0.01        0.01   0.02   0.06
47    xdrive1.xnor_nby   1.00   0.13   1   xdrive1.nor      13.3 rise   trailing  0.00    0.05        0.00   0.01   0.05
48    xdac.xsw_base      2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.01
49    xdac.xsw_2         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
50    xdac.xsw_1         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
51    xdac.xsw_0         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
52    xdac.xsw_3         2.00   0.13   1   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
53    xdac.xleg_3        8.00   2.00   8   nbias            DC          common    0.00    0.00        0.00   0.00   0.00
====  =================  =====  =====  ==  ===============  ==========  ========  ======  ==========  =====  =====  =========

4. Total
--------

The sigma of one gap is the root sum of squares of the shares of the path
and counter-stage devices, where each path device is counted for both paths
of a handover. The totals are listed in the table below.

=========================================  =========
Part                                       Sigma, ps
=========================================  =========
Path devices, both paths                   4.98
Counter stage, rising edge (gaps 0 to 3)   2.43
Counter stage, falling edge (gaps 4 to 7)  2.13
One gap, rising counter edge               5.54
One gap, falling counter edge              5.42
One gap, mean of the eight                 5.48
Budget                                     4.0
Trim DAC, common to all gaps               5.42
=========================================  =========

The mean gap sigma of 5.48 ps is over the budget of 4 ps. The trim DAC moves
all eight gaps together, so its part adds no spread between them and is
taken out by the trim.

5. Checks
---------

In every sensitivity run the gaps that no perturbed device decides moved by
at most 0.145 ps. This bounds the numerical noise, and the coupling of a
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
xdrive1.xnor_nin, Vt       12               0, 1  1.701, -0.015
xdrive1.xnor_nin, Vt       16               0, 1  1.696, -0.015
xdrive1.xnor_nin, Vt       20               0, 1  1.695, -0.015
xdrive1.xnor_nin, Vt       12               2, 3  1.594, -0.039
xdrive1.xnor_nin, Vt       16               2, 3  1.593, -0.051
xdrive1.xnor_nin, Vt       20               2, 3  1.593, -0.046
xdrive1.xnor_nin, Vt       12               4, 5  1.717, -0.013
xdrive1.xnor_nin, Vt       16               4, 5  1.721, -0.014
xdrive1.xnor_nin, Vt       20               4, 5  1.717, -0.014
xdivider.xmnb0, Vt         12               0, 4  -1.596, -0.007
xdivider.xmnb0, Vt         16               0, 4  -1.593, -0.007
xdivider.xmnb0, Vt         20               0, 4  -1.592, -0.007
xdivider.xmnb1, Vt         12               1, 5  -1.555, -0.006
xdivider.xmnb1, Vt         16               1, 5  -1.550, -0.006
xdivider.xmnb1, Vt         20               1, 5  -1.548, -0.006
xdivider.xmnb2, Vt         12               2, 6  -1.663, -0.010
xdivider.xmnb2, Vt         16               2, 6  -1.662, -0.010
xdivider.xmnb2, Vt         20               2, 6  -1.662, -0.010
xdac.xdiode_s, Vt, direct  12               all   -6.803          -6.806
xdac.xdiode_s, Vt, direct  20               all   -6.810          -6.806
=========================  ===============  ====  ==============  =================

6. Not covered
--------------

The following were not measured and are not in the totals:

* mismatch of the ramp and load capacitors of the shaper (cap_cmim, xcap_a
  and xload_b) and of the DAC decoupling capacitor,
* the reference resistor of the DAC (rppd), which sets the current of all
  eight shapers alike,
* the flip-flops of the counter, whose output node drives both the true and
  the complement output, so they move both edges of a handover alike,
* the load inverters on the counter outputs, the clock buffer and the
  switches, which load the nodes but decide no edge of a gap,
* the extracted core, the other corners and the other trim codes,
* the gate capacitance that a current-factor draw, unlike a width draw, does
  not change.

Every sensitivity is one step in one direction, so a gap that responds
unevenly to a draw is taken as linear.

7. Cost
-------

The study took 14.9 CPU minutes in 47 simulations, the signoff run for the
corner's header included, with at most three ngspice runs at a time, and 6.3
minutes of wall time.
