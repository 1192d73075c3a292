..
   results.rst  Written by scripts/results.tcl from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit 13e1912. The whole circuit is simulated with the core extracted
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
two tones 5 MHz apart at 1.5 fs at the default code 8, not the kept code.

==========================================  ===========  ======  =======  ======  ====
Parameter                                   Limit        tt      ss_cold  ff_hot  Unit
==========================================  ===========  ======  =======  ======  ====
Rejection at fs, 100 MHz                    at least 18  26.29   26.54    26.10   dB
Rejection at fs, 250 MHz                    at least 18  24.27   24.61    23.67   dB
Rejection at fs + 6 MHz, 100 MHz            at least 12  13.49   12.78    14.28   dB
Rejection at fs + 6 MHz, 250 MHz            at least 12  13.20   12.51    13.96   dB
Insertion loss at 1.5 fs, 100 MHz           at most 3.5  2.43    2.43     2.71    dB
Insertion loss at 1.5 fs, 250 MHz           at most 3.5  1.33    1.58     1.35    dB
S11 at 1.5 fs, 250 MHz                      at most -10  -12.71  -12.68   -12.29  dB
Rejection of a -10 dBm blocker, 100 MHz     at least 15  26.27   26.57    --      dB
Rejection of a -10 dBm blocker, 250 MHz     at least 15  24.21   24.62    --      dB
Supply power, 250 MHz                       at most 6    3.31    --       --      mW
Passband IIP3 at 1.5 fs, 100 MHz (stretch)  at least 10  12.96   --       --      dBm
Passband IIP3 at 1.5 fs, 250 MHz (stretch)  at least 10  13.62   --       --      dBm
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
tt       26.94            25.74            26.29           24.27           0          0
ss_cold  27.44            26.67            26.54           24.61           0          0
ff_hot   26.90            25.46            26.10           23.67           0          0
=======  ===============  ===============  ==============  ==============  =========  ======================

5.3 Default code and mismatch
-----------------------------

The whole circuit at the default code and fs = 250 MHz, at every corner and
in five fixed-seed mismatch samples at tt, is listed in the table below.
The gap spread is the range of the eight handover gaps.

===========  ===================  ==================  ==============
Corner       Rejection at fs, dB  Loss at 1.5 fs, dB  Gap spread, ps
===========  ===================  ==================  ==============
tt           25.74                1.60                3.0
ss_cold      26.67                2.04                5.0
ff_hot       25.46                1.58                3.2
tt sample 1  26.00                1.64                14.2
tt sample 2  25.72                1.58                20.5
tt sample 3  26.17                1.71                12.6
tt sample 4  25.51                1.54                12.8
tt sample 5  25.95                1.59                23.6
===========  ===================  ==================  ==============

The largest image of a 1.5 fs tone at 0.5 fs or 2.5 fs (harmonic
mixing), after each sample's own trim at fs = 250 MHz, is listed in the
table below.

===========  =========  ==============================
Sample       Code kept  Largest product (stretch), dBc
===========  =========  ==============================
tt sample 1  0          -49.7
tt sample 2  0          -52.6
tt sample 3  0          -49.7
tt sample 4  0          -50.9
tt sample 5  0          -51.6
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
tt           -76.9 (8 fs)          -67.3 (56 fs)          -61.3 (8 fs)          -55.9 (24 fs)
ss_cold      -70.8 (8 fs)          -61.4 (48 fs)          -58.9 (8 fs)          -56.2 (16 fs)
ff_hot       -75.5 (8 fs)          -67.8 (56 fs)          -63.6 (8 fs)          -59.3 (24 fs)
tt sample 1  -70.6 (8 fs)          -60.2 (56 fs)          -54.9 (8 fs)          -50.2 (24 fs)
tt sample 2  -66.6 (3 fs)          -61.4 (53 fs)          -57.3 (3 fs)          -53.2 (21 fs)
tt sample 3  -66.7 (8 fs)          -55.9 (56 fs)          -50.7 (8 fs)          -46.0 (24 fs)
tt sample 4  -66.0 (3 fs)          -62.7 (53 fs)          -56.8 (3 fs)          -54.1 (21 fs)
tt sample 5  -66.0 (3 fs)          -61.1 (53 fs)          -56.6 (3 fs)          -52.9 (21 fs)
===========  ====================  =====================  ====================  =====================

5.4 Model against transistors
-----------------------------

Rejection at fs at the default code, from the real-number model and from
the whole transistor circuit at the same corner, is listed in the table
below. The specification allows 1.5 dB between them.

=======  ==============  ====================  ==============  ====================  ==============
Corner   Model, 100 MHz  Transistors, 100 MHz  Model, 250 MHz  Transistors, 250 MHz  Difference, dB
=======  ==============  ====================  ==============  ====================  ==============
tt       27.00           26.94                 26.15           25.74                 0.41
ss_cold  27.56           27.44                 27.67           26.67                 0.99
ff_hot   26.98           26.90                 25.78           25.46                 0.32
=======  ==============  ====================  ==============  ====================  ==============

The passband noise figure at 1.5 fs is estimated from equation (12) of
"Tunable N-Path Notch Filters for Blocker Suppression: Modeling and
Verification" (section IV-C), with the switch resistance and N·D that the
trim on the model measured at the kept code and the corner's own supply
and temperature. The estimates are listed in the table below beside the
insertion loss measured on the transistors after trim.

=======  =======  ========  ======  ===============  ===================
Corner   fs, MHz  Rsw, ohm  N·D     NF estimate, dB  Loss after trim, dB
=======  =======  ========  ======  ===============  ===================
tt       100      8.86      0.9862  0.83             2.43
tt       250      8.86      0.9642  1.02             1.33
ss_cold  100      12.59     0.9813  1.14             2.43
ss_cold  250      12.59     0.9505  1.41             1.58
ff_hot   100      8.65      0.9922  0.76             2.71
ff_hot   250      8.65      0.9805  0.86             1.35
=======  =======  ========  ======  ===============  ===================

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
