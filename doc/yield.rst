..
   yield.rst  Written by scripts/yield.tcl from build/yield/records.txt; not edited by hand

=========================
Dantrap mismatch yield
=========================

1. Run
======

The whole circuit was simulated in 50 fixed-seed mismatch samples at tt (1.2
V, 27 C), with the core from Magic's extraction of its layout and every
other block from its schematic. Each sample holds trim code 0 and fs = 250
MHz. It is run once as the notch pair (a -20 dBm tone at fs at 0 and 180
degrees beside a -20 dBm tone at 1.5 fs) and once with no tone, which gives
the clock lines at the antenna port. fs = 250 MHz alone is used because it
is the fs at which the handover gaps and the leakage lines bind. No trim
search is run. Code 0 is the code that the production trim keeps at tt and
in all five mismatch samples of the CI run of commit 85c8c26. The other
corners, fs = 100 MHz, the offset tone and the blocker were not run.

The samples carry the seeds 1 to 50, which signoff gives them through
SIGNOFF_SEED and the .option seed line of each sample's header. Sign-off's
five mismatch samples carry seeds 1 to 5 as well, so at the same commit they
are the same parts as the samples of those seeds here. The run that made
every figure of this document is listed in the table below. signoff sim
exits with status 1 when a row is missed in any sample, so its status is
recorded and not acted on. A sample counts as failed only when its own run
failed or could not be read.

===================  ===============================================================================================
Item                 Value
===================  ===============================================================================================
Commit               8f7608e
Date                 2026-12-24 00:06 UTC
Command              ``signoff sim sweeps/yield.toml yield --samples 50 -j 8 --out build/yield/sim -D yield_code=0``
Samples              50 (50 read, 0 failed)
Wall time            43.5 min
CPU time             197.1 min (3.9 min a sample)
signoff exit status  1
===================  ===============================================================================================

2. Distributions
================

The distribution of each figure over the samples that were read is listed in
the table below. Sigma is the sample standard deviation, and the worst
sample is named by its seed. The clock lines are read up to 6 GHz, and the
worst line of each band is the one of least margin.

=====================  ======  =====  ======  ======  ==============  ====
Figure                 Mean    Sigma  Min     Max     Worst           Unit
=====================  ======  =====  ======  ======  ==============  ====
Rejection at fs        24.23   0.17   23.83   24.66   seed 25         dB
Gap spread             14.42   4.34   5.33    28.60   seed 37         ps
Worst line, k up to 9  -58.19  2.82   -64.54  -50.58  seed 46, k = 8  dBm
Worst line, k from 10  -54.21  3.00   -60.41  -46.03  seed 3, k = 24  dBm
=====================  ======  =====  ======  ======  ==============  ====

3. Samples that miss
====================

The samples that miss each row are counted in the table below. A sample that
failed or could not be read counts as a miss of every row. The rejection row
is the specification's limit, the gap spread row is the design's mismatch
budget, and the leakage rows are the emission limits that sign-off holds.

=====================  ===============  ================  ======  ========
Row                    Limit            Missed by figure  Failed  Misses
=====================  ===============  ================  ======  ========
Rejection at fs        at least 18 dB   0                 0       0 of 50
Gap spread             at most 22 ps    2                 0       2 of 50
Worst line, k up to 9  at most -57 dBm  15                0       15 of 50
Worst line, k from 10  at most -47 dBm  2                 0       2 of 50
=====================  ===============  ================  ======  ========

4. Handover gap
===============

The mean and sigma of one handover gap over the 400 gaps of the samples read
are listed in the table below. The sigma about each sample's own mean leaves
out what moves all eight gaps of a sample together. That common part adds no
spread, but every sample keeps code 0, so it stays in the mean gap, which
the clock lines at 8 fs and its multiples follow.

==============================  =====  ====
Figure                          Value  Unit
==============================  =====  ====
Mean gap                        -3.20  ps
Sigma over every gap            5.02   ps
Sigma about each sample's mean  4.97   ps
==============================  =====  ====

The gap spread of every sample read is drawn as a histogram below, in bins
of 2 ps, with its limit.

.. image:: gap_spread.png
   :alt: Histogram of the gap spread

5. Failed samples
=================

Every sample was read.

6. Samples
==========

The figures of every sample that was read are listed in the table below.
Rejection is at fs, loss and S11 at 1.5 fs, and k is the line of each band's
worst clock line.

====  ========  ========  =======  =========  ===========  ==========  =============  =  ==============  ==
Seed  Rej., dB  Loss, dB  S11, dB  Power, mW  Gap min, ps  Spread, ps  Low line, dBm  k  High line, dBm  k
====  ========  ========  =======  =========  ===========  ==========  =============  =  ==============  ==
1     24.48     1.35      -12.67   3.34       -8.0         13.4        -54.9          8  -50.2           24
2     24.25     1.33      -12.79   3.34       -12.2        19.0        -57.3          3  -53.2           21
3     24.57     1.38      -12.70   3.33       -4.0         12.3        -50.7          8  -46.0           24
4     23.86     1.31      -12.69   3.33       -12.6        12.3        -56.8          3  -54.1           21
5     24.21     1.32      -12.68   3.33       -15.2        22.8        -56.6          3  -52.9           21
6     24.30     1.35      -12.69   3.33       -10.7        18.1        -58.9          9  -54.0           23
7     23.89     1.32      -12.72   3.33       -17.0        20.6        -56.8          9  -53.2           23
8     24.27     1.35      -12.65   3.34       -9.7         15.4        -57.7          8  -52.7           24
9     24.15     1.32      -12.73   3.33       -8.3         9.9         -61.2          9  -57.1           23
10    24.44     1.34      -12.70   3.33       -14.6        21.6        -54.6          4  -51.2           20
11    24.26     1.33      -12.73   3.33       -6.1         9.1         -59.4          5  -54.4           24
12    24.35     1.36      -12.67   3.33       -6.6         15.6        -57.7          8  -52.3           24
13    24.20     1.34      -12.63   3.34       -13.9        21.8        -54.9          3  -54.0           19
14    24.12     1.33      -12.74   3.33       -14.1        15.9        -59.6          5  -56.9           18
15    24.16     1.32      -12.70   3.34       -11.2        11.7        -61.8          2  -57.4           18
16    24.28     1.32      -12.70   3.33       -9.9         10.1        -61.8          2  -59.2           18
17    24.38     1.34      -12.68   3.33       -11.4        17.5        -55.0          9  -51.7           17
18    24.30     1.34      -12.68   3.35       -10.7        14.6        -58.2          7  -53.1           23
19    24.30     1.32      -12.69   3.33       -14.2        15.5        -61.0          2  -57.2           22
20    24.39     1.33      -12.74   3.34       -14.1        19.3        -55.4          8  -50.8           24
21    24.20     1.34      -12.69   3.34       -12.1        13.4        -59.9          4  -57.2           24
22    24.19     1.33      -12.71   3.34       -7.9         9.9         -59.5          4  -56.8           20
23    23.87     1.34      -12.74   3.34       -12.5        13.9        -55.4          3  -54.5           23
24    24.20     1.33      -12.70   3.32       -12.9        15.4        -57.2          9  -54.7           17
25    23.83     1.31      -12.70   3.33       -11.1        9.1         -64.5          9  -60.4           22
26    24.19     1.31      -12.73   3.33       -12.0        11.8        -60.9          2  -57.7           22
27    24.39     1.34      -12.73   3.34       -9.1         12.5        -57.7          8  -52.7           24
28    24.27     1.35      -12.67   3.33       -5.9         7.4         -59.6          8  -54.3           24
29    24.17     1.32      -12.69   3.33       -10.0        14.1        -58.9          9  -56.3           17
30    24.08     1.35      -12.71   3.32       -9.1         13.8        -57.3          8  -52.2           24
31    24.38     1.35      -12.71   3.33       -7.2         10.6        -58.7          8  -53.4           24
32    24.30     1.34      -12.71   3.34       -5.0         5.3         -59.9          8  -54.7           24
33    24.33     1.35      -12.71   3.33       -8.8         18.1        -60.0          8  -54.4           24
34    24.34     1.32      -12.71   3.33       -8.7         13.2        -59.5          5  -55.3           24
35    24.12     1.35      -12.68   3.34       -10.7        13.9        -59.2          8  -53.8           24
36    24.34     1.36      -12.70   3.33       -9.9         12.3        -55.1          8  -50.2           24
37    24.22     1.34      -12.70   3.33       -19.2        28.6        -54.1          3  -50.7           21
38    24.11     1.32      -12.74   3.33       -14.8        13.1        -62.2          6  -58.5           22
39    24.13     1.33      -12.68   3.33       -9.3         13.7        -61.0          5  -59.0           23
40    24.19     1.33      -12.74   3.34       -10.5        14.9        -59.8          4  -57.0           20
41    24.20     1.36      -12.65   3.34       -12.1        17.7        -58.2          8  -52.9           24
42    24.46     1.35      -12.70   3.34       -7.7         13.8        -57.3          8  -52.2           24
43    24.18     1.33      -12.77   3.34       -8.7         17.3        -56.7          4  -53.3           20
44    24.22     1.34      -12.70   3.33       -9.1         10.7        -61.6          8  -56.3           24
45    24.37     1.34      -12.68   3.33       -8.2         12.2        -57.2          8  -52.5           24
46    24.66     1.36      -12.69   3.34       -3.4         12.4        -50.6          8  -46.1           24
47    24.04     1.32      -12.75   3.33       -14.1        19.9        -56.1          9  -53.2           23
48    24.19     1.33      -12.69   3.34       -8.6         15.6        -60.4          9  -55.8           24
49    24.27     1.34      -12.70   3.33       -7.2         11.3        -58.4          8  -53.5           24
50    23.85     1.30      -12.73   3.34       -10.8        8.5         -62.4          7  -58.7           23
====  ========  ========  =======  =========  ===========  ==========  =============  =  ==============  ==
