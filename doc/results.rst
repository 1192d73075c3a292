..
   results.rst  Written by scripts/results.tcl from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit 85c8c26. The whole circuit is simulated with the core extracted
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
Rejection at fs, 100 MHz                    at least 18  26.17   26.64    24.16   dB
Rejection at fs, 250 MHz                    at least 18  23.96   24.79    20.47   dB
Rejection at fs + 6 MHz, 100 MHz            at least 12  13.49   12.78    14.30   dB
Rejection at fs + 6 MHz, 250 MHz            at least 12  13.20   12.48    13.79   dB
Insertion loss at 1.5 fs, 100 MHz           at most 3.5  2.43    2.45     2.97    dB
Insertion loss at 1.5 fs, 250 MHz           at most 3.5  1.30    1.61     1.43    dB
S11 at 1.5 fs, 250 MHz                      at most -10  -12.72  -12.65   -12.12  dB
Rejection of a -10 dBm blocker, 100 MHz     at least 15  26.11   26.71    --      dB
Rejection of a -10 dBm blocker, 250 MHz     at least 15  23.84   24.85    --      dB
Supply power, 250 MHz                       at most 6    3.12    --       --      mW
Passband IIP3 at 1.5 fs, 100 MHz (stretch)  at least 10  12.92   --       --      dBm
Passband IIP3 at 1.5 fs, 250 MHz (stretch)  at least 10  13.61   --       --      dBm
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
tt       26.95            25.75            26.17           23.96           0          0
ss_cold  27.96            27.80            26.64           24.79           0          0
ff_hot   26.33            24.20            24.16           20.47           0          0
=======  ===============  ===============  ==============  ==============  =========  ======================

5.3 Default code and mismatch
-----------------------------

The whole circuit at the default code and fs = 250 MHz, at every corner and
in five fixed-seed mismatch samples at tt, is listed in the table below.
The gap spread is the range of the eight handover gaps.

===========  ===================  ==================  ==============
Corner       Rejection at fs, dB  Loss at 1.5 fs, dB  Gap spread, ps
===========  ===================  ==================  ==============
tt           25.75                1.60                4.0
ss_cold      27.80                2.40                5.5
ff_hot       24.20                1.37                3.0
tt sample 1  25.55                1.55                20.1
tt sample 2  25.66                1.59                17.4
tt sample 3  25.30                1.53                23.7
tt sample 4  25.81                1.58                11.5
tt sample 5  25.41                1.51                17.9
===========  ===================  ==================  ==============

The largest image of a 1.5 fs tone at 0.5 fs or 2.5 fs (harmonic
mixing), after each sample's own trim at fs = 250 MHz, is listed in the
table below.

===========  =========  ==============================
Sample       Code kept  Largest product (stretch), dBc
===========  =========  ==============================
tt sample 1  0          -51.6
tt sample 2  0          -46.9
tt sample 3  0          -44.9
tt sample 4  0          -49.0
tt sample 5  0          -47.4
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
tt           -77.9 (8 fs)          -68.4 (56 fs)          -63.2 (8 fs)          -59.6 (24 fs)
ss_cold      -78.9 (9 fs)          -68.4 (55 fs)          -67.4 (9 fs)          -59.1 (24 fs)
ff_hot       -60.8 (8 fs)          -49.3 (56 fs)          -46.1 (8 fs)          -41.6 (24 fs)
tt sample 1  -64.9 (2 fs)          -58.5 (58 fs)          -55.0 (6 fs)          -51.3 (24 fs)
tt sample 2  -67.2 (2 fs)          -62.8 (56 fs)          -58.3 (2 fs)          -54.5 (24 fs)
tt sample 3  -66.4 (5 fs)          -57.2 (56 fs)          -53.0 (8 fs)          -49.1 (24 fs)
tt sample 4  -70.2 (3 fs)          -66.7 (59 fs)          -60.9 (3 fs)          -58.7 (19 fs)
tt sample 5  -65.7 (8 fs)          -54.6 (56 fs)          -50.1 (8 fs)          -46.0 (24 fs)
===========  ====================  =====================  ====================  =====================

5.4 Model against transistors
-----------------------------

Rejection at fs at the default code, from the real-number model and from
the whole transistor circuit at the same corner, is listed in the table
below. The specification allows 1.5 dB between them.

=======  ==============  ====================  ==============  ====================  ==============
Corner   Model, 100 MHz  Transistors, 100 MHz  Model, 250 MHz  Transistors, 250 MHz  Difference, dB
=======  ==============  ====================  ==============  ====================  ==============
tt       27.02           26.95                 26.19           25.75                 0.45
ss_cold  28.08           27.96                 29.08           27.80                 1.28
ff_hot   26.42           26.33                 24.49           24.20                 0.30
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
tt       100      8.86      0.9876  0.82               2.43
tt       250      8.86      0.9696  0.97               1.30
ss_cold  100      12.59     0.9771  1.17               2.45
ss_cold  250      12.59     0.9430  1.47               1.61
ff_hot   100      8.65      1.0022  none (N·D over 1)  2.97
ff_hot   250      8.65      1.0072  none (N·D over 1)  1.43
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
