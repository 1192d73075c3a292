..
   results_diff.rst  Written by scripts/results.tcl --diff from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit 13e1912, at the corners of section 5. The differential circuit
is simulated from the schematics of all its blocks, with the estimated
wire loads of the core. Rejection, loss and S11 are differential, from two
anti-phase 50 ohm sources into two 50 ohm loads, and referred to a thru.

11.1 After trim
---------------

The rows of the differential version at every corner, after trim, are
listed in the table below. A dash marks a corner at which the row is not
asked for. The trim runs at 1.2 V and 27 C on each process corner, and
each row is judged at the corner's own supply and temperature.

=======================================  ===========  ======  =======  ======  ====
Parameter                                Limit        tt      ss_cold  ff_hot  Unit
=======================================  ===========  ======  =======  ======  ====
Rejection at fs, 100 MHz                 at least 18  27.15   27.80    26.77   dB
Rejection at fs, 250 MHz                 at least 18  26.38   27.38    25.93   dB
Rejection at fs + 6 MHz, 100 MHz         at least 12  12.69   12.08    13.54   dB
Rejection at fs + 6 MHz, 250 MHz         at least 12  12.78   12.09    13.66   dB
Insertion loss at 1.5 fs, 100 MHz        at most 3.5  2.52    2.99     2.65    dB
Insertion loss at 1.5 fs, 250 MHz        at most 3.5  2.02    2.67     2.04    dB
Insertion loss at 2 fs, 100 MHz          at most 3.5  2.08    2.68     2.09    dB
Insertion loss at 2 fs, 250 MHz          at most 3.5  2.06    2.77     2.01    dB
S11 at 1.5 fs, 250 MHz                   at most -10  -10.66  -10.04   -10.45  dB
Rejection of a -10 dBm blocker, 100 MHz  at least 15  27.17   27.83    --      dB
Rejection of a -10 dBm blocker, 250 MHz  at least 15  26.40   27.40    --      dB
Supply power, 250 MHz                    at most 6    5.81    --       --      mW
=======================================  ===========  ======  =======  ======  ====

11.2 Default code, blocks and start-up
--------------------------------------

The whole circuit at the default code and fs = 250 MHz, the block bench of
one phase's driver and switches, and the start-up testbench with ctrl as
kit standard-cell transistors are listed in the table below.

======================================  =======================  =====  =======  ======  ====
Parameter                               Limit                    tt     ss_cold  ff_hot  Unit
======================================  =======================  =====  =======  ======  ====
Rejection at fs, default code, 250 MHz  at least 18              28.45  29.89    27.77   dB
Gap spread, default code                at most 10               3.9    5.9      4.1     ps
Switch-gate edge, 10 to 90 %            at most 50               41.0   54.6     37.5    ps
N·D of one pulse, 250 MHz               at least 0.88            1.06   1.10     1.02
N·D of one pulse, 100 MHz               at least 0.95            1.03   1.05     1.01
Capacitance on in_p, 375 MHz            at most 1.0              0.53   0.55     0.52    pF
Release of rst_n to ready               at least 60, at most 64  62.43  62.90    62.21   ns
Gates off the bypass pattern            at most 0                0      0        0
Phases out of order after ready         at most 0                0      0        0
Loss in bypass at 1.5 fs, 250 MHz       at most 1                0.71   0.89     0.71    dB
======================================  =======================  =====  =======  ======  ====

11.3 Codes and mismatch
-----------------------

The code kept by the trim at every corner, and for each of five fixed-seed
mismatch samples at tt its rejection, gap spread and largest
harmonic-mixing product at the kept code, are listed in the table below.

===========  =========  ============================  ==============  ==============================
Part         Code kept  Rejection at fs, 250 MHz, dB  Gap spread, ps  Largest product (stretch), dBc
===========  =========  ============================  ==============  ==============================
tt           0          --                            --              --
ss_cold      0          --                            --              --
ff_hot       0          --                            --              --
tt sample 1  0          26.55                         21.3            -46.8
tt sample 2  0          26.32                         14.0            -51.2
tt sample 3  0          26.80                         12.2            -49.0
tt sample 4  0          26.14                         12.8            -55.3
tt sample 5  0          26.51                         16.4            -48.0
===========  =========  ============================  ==============  ==============================

11.4 Clock leakage
------------------

The lines at the input port are read from a run with no tone at the kept
code. The worst differential line of each band and fs, into the 100 ohm
differential port and held to -57 dBm for k up to 9 and -47 dBm above, is
listed in the table below with its k. At the three corners the schematic
is the same on both lines, so the differential lines fall to the
simulator's floor, and only the mismatch samples give them a level.

===========  ====================  =====================  ====================  =====================
Part         100 MHz, k <= 9, dBm  100 MHz, k >= 10, dBm  250 MHz, k <= 9, dBm  250 MHz, k >= 10, dBm
===========  ====================  =====================  ====================  =====================
tt           -164.6 (8 fs)         -170.8 (16 fs)         -175.4 (1 fs)         -186.8 (16 fs)
ss_cold      -212.4 (1 fs)         -225.3 (13 fs)         -213.4 (1 fs)         -229.9 (13 fs)
ff_hot       -203.6 (8 fs)         -209.9 (16 fs)         -216.3 (1 fs)         -224.7 (16 fs)
tt sample 1  -72.4 (3 fs)          -74.2 (11 fs)          -64.8 (3 fs)          -67.6 (11 fs)
tt sample 2  -73.7 (4 fs)          -74.4 (12 fs)          -66.3 (4 fs)          -67.9 (12 fs)
tt sample 3  -74.3 (5 fs)          -74.7 (13 fs)          -66.7 (5 fs)          -68.3 (13 fs)
tt sample 4  -77.7 (2 fs)          -78.0 (14 fs)          -70.0 (6 fs)          -71.3 (14 fs)
tt sample 5  -82.4 (7 fs)          -82.7 (15 fs)          -74.8 (7 fs)          -76.0 (15 fs)
===========  ====================  =====================  ====================  =====================

The worst common-mode line of each band and fs, into the 25 ohm of both
lines together, is listed in the table below. It reaches the antenna
through the application's balun, whose common-mode rejection is taken as
20 dB, so these lines are held to -37 dBm for k up to 9 and -27 dBm above.

===========  ====================  =====================  ====================  =====================
Part         100 MHz, k <= 9, dBm  100 MHz, k >= 10, dBm  250 MHz, k <= 9, dBm  250 MHz, k >= 10, dBm
===========  ====================  =====================  ====================  =====================
tt           -74.6 (8 fs)          -51.9 (56 fs)          -54.8 (8 fs)          -43.6 (24 fs)
ss_cold      -57.1 (8 fs)          -47.5 (48 fs)          -43.6 (8 fs)          -40.5 (16 fs)
ff_hot       -52.8 (8 fs)          -41.9 (56 fs)          -38.7 (8 fs)          -33.7 (24 fs)
tt sample 1  -66.5 (4 fs)          -50.8 (56 fs)          -51.5 (8 fs)          -42.0 (24 fs)
tt sample 2  -69.1 (5 fs)          -50.8 (56 fs)          -51.3 (8 fs)          -41.8 (24 fs)
tt sample 3  -62.8 (8 fs)          -48.2 (56 fs)          -46.0 (8 fs)          -39.1 (24 fs)
tt sample 4  -68.5 (4 fs)          -51.4 (56 fs)          -54.6 (8 fs)          -42.8 (24 fs)
tt sample 5  -67.5 (7 fs)          -52.1 (56 fs)          -53.2 (8 fs)          -43.5 (24 fs)
===========  ====================  =====================  ====================  =====================
