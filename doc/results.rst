..
   results.rst  Written by scripts/results.tcl from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit 23f9ec5. The whole circuit is simulated with the core extracted
from its layout and every other block from its schematic, at the corners
below, and the model figures come from the real-number model with the
parameters measured at the same corner.

=======  ======================  =======  ===========================
Corner   Process                 Supply   Temperature, passives
=======  ======================  =======  ===========================
tt       typical                 1.20 V   27 C, typical
ss_cold  slow                    1.08 V   -40 C, worst-case
ff_hot   fast                    1.32 V   125 C, best-case
=======  ======================  =======  ===========================

5.1 After trim
--------------

The rows of the specification at every corner, after trim, are listed in
the table below. A dash marks a corner at which the specification does not
ask for the row. Supply power is taken at fs = 250 MHz and the IIP3 with
two tones 5 MHz apart at 1.5 fs.

==========================================  ===========  ======  =======  ======  ====
Parameter                                   Limit        tt      ss_cold  ff_hot  Unit
==========================================  ===========  ======  =======  ======  ====
Rejection at fs, 100 MHz                    at least 18  26.10   26.67    24.22   dB
Rejection at fs, 250 MHz                    at least 18  23.83   24.85    20.52   dB
Rejection at fs + 6 MHz, 100 MHz            at least 12  13.50   12.79    14.30   dB
Rejection at fs + 6 MHz, 250 MHz            at least 12  13.23   12.51    13.83   dB
Insertion loss at 1.5 fs, 100 MHz           at most 3.5  2.47    2.50     2.98    dB
Insertion loss at 1.5 fs, 250 MHz           at most 3.5  1.36    1.71     1.47    dB
S11 at 1.5 fs, 250 MHz                      at most -10  -12.30  -12.23   -11.75  dB
Rejection of a -10 dBm blocker, 100 MHz     at least 15  26.05   26.71    --      dB
Rejection of a -10 dBm blocker, 250 MHz     at least 15  23.70   24.86    --      dB
Supply power, 250 MHz                       at most 6    3.39    --       --      mW
Passband IIP3 at 1.5 fs, 100 MHz (stretch)  at least 10  12.92   --       --      dBm
Passband IIP3 at 1.5 fs, 250 MHz (stretch)  at least 10  13.55   --       --      dBm
==========================================  ===========  ======  =======  ======  ====

5.2 Before and after trim
--------------------------

Rejection at fs before trim (default code 8) and after trim, with the
codes kept on the transistors and on the model, is listed in the table
below. The trim runs at 1.2 V and 27 C on each process corner, and both
figures are taken at the corner's own supply and temperature. The figure
before trim is the model bench's own transistor run of the whole circuit
at the default code, so the trim bench does not run that code again.

=======  ===============  ===============  ==============  ==============  =========  ======================
Corner   Before, 100 MHz  Before, 250 MHz  After, 100 MHz  After, 250 MHz  Code kept  Code kept on the model
=======  ===============  ===============  ==============  ==============  =========  ======================
tt       26.88            25.50            26.10           23.83           0          0
ss_cold  27.96            27.77            26.67           24.85           0          0
ff_hot   26.22            23.91            24.22           20.52           0          0
=======  ===============  ===============  ==============  ==============  =========  ======================

5.3 Default code and mismatch
-----------------------------

The whole circuit at the default code and fs = 250 MHz, at every corner and
in five fixed-seed mismatch samples at tt, is listed in the table below.
The gap spread is the range of the eight handover gaps.

===========  ===================  ==================  ==============
Corner       Rejection at fs, dB  Loss at 1.5 fs, dB  Gap spread, ps
===========  ===================  ==================  ==============
tt           25.50                1.63                4.2
ss_cold      27.77                2.47                5.6
ff_hot       23.91                1.43                3.0
tt sample 1  25.34                1.59                20.0
tt sample 2  25.45                1.62                18.8
tt sample 3  25.10                1.57                25.2
tt sample 4  25.58                1.62                12.4
tt sample 5  25.19                1.55                20.5
===========  ===================  ==================  ==============

The largest image of a 1.5 fs tone at 0.5 fs or 2.5 fs (harmonic
mixing), after each sample's own trim at fs = 250 MHz, is listed in the
table below.

===========  =========  ==============================
Sample       Code kept  Largest product (stretch), dBc
===========  =========  ==============================
tt sample 1  0          -50.9
tt sample 2  0          -48.7
tt sample 3  0          -47.0
tt sample 4  0          -48.8
tt sample 5  0          -47.5
===========  =========  ==============================

The clock lines that the macro sends back into the 50 ohm antenna port
are read from a run with no tone at the kept code, after trim, at every
corner and in every mismatch sample. Each line k fs up to 6 GHz is held to
the receiver spurious-emission limits of CEPT/ERC Recommendation 74-01,
-57 dBm below 1 GHz and -47 dBm from 1 GHz up. The notch tunes
continuously down to 100 MHz, so every line with k up to 9 is held to
-57 dBm at both fs. The worst line of each band is listed in the table
below with its k.

===========  ====================  =====================  ====================  =====================
Corner       100 MHz, k <= 9, dBm  100 MHz, k >= 10, dBm  250 MHz, k <= 9, dBm  250 MHz, k >= 10, dBm
===========  ====================  =====================  ====================  =====================
tt           -70.0 (8 fs)          -60.6 (48 fs)          -54.8 (8 fs)          -52.1 (16 fs)
ss_cold      -70.0 (8 fs)          -62.2 (32 fs)          -58.3 (8 fs)          -56.9 (16 fs)
ff_hot       -57.0 (8 fs)          -46.6 (56 fs)          -42.4 (8 fs)          -38.8 (24 fs)
tt sample 1  -62.9 (2 fs)          -55.2 (48 fs)          -49.9 (8 fs)          -46.7 (24 fs)
tt sample 2  -67.5 (8 fs)          -57.6 (48 fs)          -52.8 (8 fs)          -49.6 (24 fs)
tt sample 3  -62.6 (8 fs)          -52.8 (48 fs)          -47.7 (8 fs)          -44.7 (24 fs)
tt sample 4  -71.3 (3 fs)          -62.8 (48 fs)          -57.9 (8 fs)          -54.8 (24 fs)
tt sample 5  -61.0 (8 fs)          -51.1 (56 fs)          -45.7 (8 fs)          -42.5 (24 fs)
===========  ====================  =====================  ====================  =====================

5.4 Model against transistors
-----------------------------

Rejection at fs at the default code, from the real-number model and from
the whole transistor circuit at the same corner, is listed in the table
below. The specification allows 1.5 dB between them.

=======  ==============  ====================  ==============  ====================  ==============
Corner   Model, 100 MHz  Transistors, 100 MHz  Model, 250 MHz  Transistors, 250 MHz  Difference, dB
=======  ==============  ====================  ==============  ====================  ==============
tt       26.99           26.88                 26.06           25.50                 0.56
ss_cold  28.09           27.96                 29.06           27.77                 1.29
ff_hot   26.34           26.22                 24.28           23.91                 0.37
=======  ==============  ====================  ==============  ====================  ==============

The passband noise figure at 1.5 fs is estimated from equation (12) of
"Tunable N-Path Notch Filters for Blocker Suppression: Modeling and
Verification" (section IV-C), with the switch resistance and N·D that the
trim on the model measured at the kept code and the corner's own supply
and temperature. The estimates are listed in the table below beside the
insertion loss measured on the transistors after trim.

=======  =======  ========  ======  =================  ===================
Corner   fs, MHz  Rsw, ohm  N·D     NF estimate, dB    Loss after trim, dB
=======  =======  ========  ======  =================  ===================
tt       100      8.86      0.9845  0.84               2.47
tt       250      8.86      0.9626  1.03               1.36
ss_cold  100      12.59     0.9724  1.22               2.50
ss_cold  250      12.59     0.9316  1.57               1.71
ff_hot   100      8.65      1.0006  none (N·D over 1)  2.98
ff_hot   250      8.65      1.0033  none (N·D over 1)  1.47
=======  =======  ========  ======  =================  ===================

5.5 Start-up and control logic
------------------------------

The start-up testbench runs the whole circuit with ctrl as kit
standard-cell transistors, at fs = 250 MHz, from reset release until the
switches run in order. Its figures are listed in the table below.

=======  ====================  =============  ============
Corner   Release to ready, ns  Bypass errors  Order errors
=======  ====================  =============  ============
tt       62.4                  0              0
ss_cold  62.9                  0              0
ff_hot   62.2                  0              0
=======  ====================  =============  ============

ctrl is also run in Icarus around a behavioural model of the clock path
and switches, and placed and routed with the kit's stock OpenROAD flow and
timed at the slow and fast corners with a 5 % derate. Its figures are
listed in the table below.

==================================  ==========  =====
Parameter                           Limit       Value
==================================  ==========  =====
Failed checks of the testbench      at most 0   0
Unknown outputs after reset         at most 0   0
Worst setup slack, ns               at least 0  0.824
Worst hold slack, ns                at least 0  0.181
Routing and design-rule violations  at most 0   0
==================================  ==========  =====
