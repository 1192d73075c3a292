..
   results.rst  Written by scripts/results.tcl from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit 301f809. The whole circuit is simulated with the core extracted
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
Rejection at fs, 250 MHz                    at least 18  23.82   24.84    20.52   dB
Rejection at fs + 6 MHz, 100 MHz            at least 12  13.50   12.79    14.29   dB
Rejection at fs + 6 MHz, 250 MHz            at least 12  13.22   12.50    13.82   dB
Insertion loss at 1.5 fs, 100 MHz           at most 3.5  2.47    2.50     2.98    dB
Insertion loss at 1.5 fs, 250 MHz           at most 3.5  1.36    1.71     1.47    dB
S11 at 1.5 fs, 250 MHz                      at most -10  -12.31  -12.25   -11.76  dB
Rejection of a -10 dBm blocker, 100 MHz     at least 15  26.05   26.72    --      dB
Rejection of a -10 dBm blocker, 250 MHz     at least 15  23.69   24.85    --      dB
Supply power, 250 MHz                       at most 6    3.39    --       --      mW
Passband IIP3 at 1.5 fs, 100 MHz (stretch)  at least 10  12.95   --       --      dBm
Passband IIP3 at 1.5 fs, 250 MHz (stretch)  at least 10  13.56   --       --      dBm
==========================================  ===========  ======  =======  ======  ====

5.2 Before and after trim
--------------------------

Rejection at fs before trim (default code 8) and after trim, with the
codes kept on the transistors and on the model, is listed in the table
below. The trim runs at 1.2 V and 27 C on each process corner, and both
figures are taken at the corner's own supply and temperature.

=======  ===============  ===============  ==============  ==============  =========  ======================
Corner   Before, 100 MHz  Before, 250 MHz  After, 100 MHz  After, 250 MHz  Code kept  Code kept on the model
=======  ===============  ===============  ==============  ==============  =========  ======================
tt       26.88            25.49            26.10           23.82           0          0
ss_cold  27.96            27.74            26.67           24.84           0          0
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
tt           25.49                1.63                4.2
ss_cold      27.74                2.47                5.6
ff_hot       23.91                1.43                3.0
tt sample 1  25.32                1.59                20.0
tt sample 2  25.45                1.62                18.8
tt sample 3  25.09                1.57                25.2
tt sample 4  25.58                1.62                12.4
tt sample 5  25.19                1.55                20.5
===========  ===================  ==================  ==============

The largest image of a 1.5 fs tone at 0.5 fs or 2.5 fs (harmonic
mixing), after each sample's own trim at fs = 250 MHz, is listed in the
table below.

===========  =========  ==============================
Sample       Code kept  Largest product (stretch), dBc
===========  =========  ==============================
tt sample 1  0          -50.8
tt sample 2  0          -48.7
tt sample 3  0          -46.8
tt sample 4  0          -48.4
tt sample 5  0          -47.0
===========  =========  ==============================

5.4 Model against transistors
-----------------------------

Rejection at fs at the default code, from the real-number model and from
the whole transistor circuit at the same corner, is listed in the table
below. The specification allows 1.5 dB between them.

=======  ==============  ====================  ==============  ====================  ==============
Corner   Model, 100 MHz  Transistors, 100 MHz  Model, 250 MHz  Transistors, 250 MHz  Difference, dB
=======  ==============  ====================  ==============  ====================  ==============
tt       26.99           26.88                 26.06           25.49                 0.57
ss_cold  28.09           27.96                 29.06           27.74                 1.31
ff_hot   26.34           26.22                 24.28           23.91                 0.37
=======  ==============  ====================  ==============  ====================  ==============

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
