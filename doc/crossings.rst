..
   crossings.rst  Block benches at the corner crossings

==========================
Dantrap corner crossings
==========================

1. Crossings
============

The sign-off corners of Dantrap move the MOS process, the supply, the
temperature and the passive devices together. The specification allows a
supply of 1.08 to 1.32 V and a temperature of -40 to 125 C, and the resistors
and capacitors vary apart from the transistors. Before the corners count as
closed, the shortest bench of each block is run once, outside CI, at the
crossings of these ranges that the sign-off corners leave out.

The corners of the sign-off configuration and the three crossings are listed
in the table below.

=========  =====  ======  =======  ========  ========  ========  ============
Corner     MOS    Supply  Temp     res       cap       hbt       Run
=========  =====  ======  =======  ========  ========  ========  ============
tt         tt     1.20 V  27 C     typical   typical   typical   CI
ss_cold    ss     1.08 V  -40 C    wcs       wcs       wcs       CI
ff_hot     ff     1.32 V  125 C    bcs       bcs       bcs       CI
ff_lowv    ff     1.08 V  125 C    bcs       bcs       bcs       crossings
ss_bcs     ss     1.08 V  -40 C    bcs       bcs       bcs       crossings
ff_wcs     ff     1.32 V  125 C    wcs       wcs       wcs       crossings
=========  =====  ======  =======  ========  ========  ========  ============

The slow process at 1.08 V and -40 C with worst-case passives is ss_cold
itself. It is judged in every CI run and was not repeated here.

2. Benches and netlists
=======================

The crossings use the cells, layout key, benches, rows and simulator options
of the sign-off configuration, which the crossing configuration
(sweeps/crossings.toml) includes whole before it adds the three corners. The
benches that were run are given in the table below.

=======  =============================  ========================================  ================
Bench    Deck or command                Blocks                                    Core netlist
=======  =============================  ========================================  ================
divider  benches/divider.sp             clock buffer, counter, shaper loads       not instantiated
shaper   benches/shaper.sp              pulse shapers, trim DAC                   extracted layout
driver   benches/driver.sp              gate driver, switch path, bias            extracted layout
notch    benches/notch.sp               core, bias, whole circuit                 extracted layout
startup  benches/startup.sp             whole circuit with ctrl as kit cells      extracted layout
model    tclsh scripts/model.tcl        real-number model against the circuit     extracted layout
=======  =============================  ========================================  ================

The core is simulated from its extracted layout (build/layout/core.gds) in
every bench that holds it. Every other cell is simulated from its schematic.
Because of those schematic cells, signoff words every verdict of this run as
"on the schematic", including the ones on benches that hold the extracted
core.

Every row whose figure comes from one of these benches is judged. These are
the project rows on the blocks, the locked rows function_typical and
function_corners on the rejection at fs (at least 18 dB), the locked power row
the project row gap_spread, the start-up rows, and model_agreement with
its typical twin. The option ``--corner`` places every row at
the crossing, so function_typical, power and model_agreement_typical, which
are judged at tt alone in sign-off, also carry a verdict here. The mismatch rows function_mismatch and
gap_spread_mismatch are left out by ``--samples 0``. The notch bench also
prints the passband loss at 1.5 fs (loss_db) and S11 (s11_db). At the default
code these two are informative, as the specification bounds loss and S11
only after trim.

3. Run
======

Every figure in this document comes from one run, started on 2026-12-24 at
00:13 UTC in a checkout of commit 7865ee3, whose cells were last changed in
commit 10d9e56. It took 30.9 min of wall time on three cores, beside other
runs on the same machine. During the run only documents and the gap-budget
script were committed (to 59ad299), and no deck, cell, bench script, layout
or configuration that the crossings use changed. The model bench read its
phase-path runs after 16 ns of settle at 250 MHz, as that commit took. The
settle is now 20 ns (Design failures, section 36), which the settle check
holds against 40 ns. The command was the following. ::

   make crossings

The target builds the core layout if it is out of date, then runs
scripts/crossings.tcl. For every bench and crossing, that script runs the
command below, and the three crossings of one bench run side by side. ::

   signoff sim sweeps/crossings.toml BENCH --corner CROSSING --samples 0 \
       -j 1 --out build/crossings/BENCH.CROSSING

Each crossing has a process of its own because ``signoff sim``, given several
corners, prints one verdict for each row at the worst of them. The script
keeps each printout in build/crossings/BENCH.CROSSING.log and writes every
figure and verdict to build/crossings/results.txt, with the columns given in
the table below.

=========  ===============================================================
Column     Content
=========  ===============================================================
bench      bench name
crossing   crossing corner
figure     figure as printed, or "-" for a failure of the run
value      value as printed, or "none" where the run gave no value
row        row that judges the figure, or "-"
verdict    verdict as printed by signoff, "not judged", or "FAILED" with
           the reason
=========  ===============================================================

A run that stops, a missing figure, a row with no verdict and a line that
cannot be read are recorded as failures, and the script then exits non-zero.
In this run every bench gave every figure and the script exited with
status 0.

4. Results
==========

In the tables below, each figure is given as printed with the verdict of its
row. Figures with no row are printed by the bench and are not judged. The
record also holds the raw values of the decks' measure statements
(next_edge, t_rise, q_pf and the like), which are left out here.

4.1 Divider
-----------

The divider bench runs the clock buffer and counter from a 2 GHz master
clock, loaded by the pulse shapers. Its figures at the crossings are listed
in the table below.

===================  ==================  ==========  ============  ============  ============
Figure               Row                 Limit       ff_lowv       ss_bcs        ff_wcs
===================  ==================  ==========  ============  ============  ============
recovery_edges       divider_recovery    <= 8        5 met         5 met         5 met
sequence_errors      divider_sequence    <= 0        0 met         0 met         0 met
clock_edge_ps        divider_clock_edge  <= 40 ps    33.919 met    38.546 met    27.253 met
sequence_errors_2g5                                  0             0             0
power_uw                                             1057.6        933.28        1650
===================  ==================  ==========  ============  ============  ============

4.2 Pulse shaper
----------------

The shaper bench steps the trim code from 0 to 15 at fs = 250 MHz and
measures the non-overlap gap between adjacent phases. Its figures are
listed in the table below.

===============  ================  ==========  ============  ============  ============
Figure           Row               Limit       ff_lowv       ss_bcs        ff_wcs
===============  ================  ==========  ============  ============  ============
gap_code0_ps     shaper_overlap    <= 0 ps     -1.23 met     -9.56 met     -1.00 met
gap_code4_ps                                   11.07         3.67          9.94
gap_code8_ps                                   30.31         26.60         26.71
gap_code15_ps    shaper_range      >= 40 ps    122.46 met    138.95 met    110.94 met
max_step_ps      shaper_step       <= 15 ps    8.62 met      9.57 met      7.62 met
max_step_all_ps                                22.28         27.97         20.84
nonmonotonic     shaper_monotonic  <= 0        0 met         0 met         0 met
lost_codes                                     0             0             0
bias_mv                                        300.28        481.00        343.23
dac_power_uw                                   88.035        116.65        165.47
===============  ================  ==========  ============  ============  ============

max_step_ps is the largest step over the usable range, from code 0 up to
the first code whose gap reaches 40 ps. max_step_all_ps covers every code.

4.3 Gate driver and switch
--------------------------

The driver bench drives one switch path of the core with pulses for
fs = 250 and 100 MHz, and measures the gate edge, the duty, the on
resistance and the input capacitance. Its figures are listed in the table below.

==================  =================  ==========  ============  ============  ============
Figure              Row                Limit       ff_lowv       ss_bcs        ff_wcs
==================  =================  ==========  ============  ============  ============
edge_ps             gate_edge          <= 50 ps    31.144 met    35.520 met    24.591 met
nd_fs250            edge_duty_fs250    >= 0.88     1.0363 met    1.0850 met    1.0275 met
nd_fs100            edge_duty_fs100    >= 0.95     1.0200 met    1.0431 met    1.0145 met
ron_ohm             switch_resistance  <= 14 ohm   11.465 met    12.709 met    8.6793 met
cin_pf              rf_in_capacitance  <= 1.0 pF   0.59848 met   0.60411 met   0.59402 met
rise_ps                                            28.646        34.497        22.560
fall_ps                                            31.144        35.520        24.591
bias_mv                                            179.99        180.00        219.98
driver_power_uw                                    159.31        138.53        248.44
delay_rise_out_ps                                  146.91        214.24        111.73
delay_fall_out_ps                                  173.45        271.49        130.64
delay_rise_gate_ps                                 166.78        249.78        125.65
delay_fall_gate_ps                                 202.29        315.31        151.75
==================  =================  ==========  ============  ============  ============

4.4 Whole circuit
-----------------

The notch bench runs the whole circuit at the default code with fs = 250 MHz.
It is the shortest bench of the core, the bias and the circuit as a whole.
Its figures are listed in the table below.

===============  ================  ==========  ============  ============  ============
Figure           Row               Limit       ff_lowv       ss_bcs        ff_wcs
===============  ================  ==========  ============  ============  ============
rejection_db     function_typical  >= 18 dB    26.262 met    26.694 met    25.482 met
rejection_db     function_corners  >= 18 dB    26.262 met    26.694 met    25.482 met
loss_db                                        1.941         2.146         1.465
s11_db                                         -11.723       -11.418       -12.898
supply_power_mw  power             <= 6 mW     2.8028 met    2.5647 met    4.4422 met
gap_min_ps                                     27.83         23.20         24.28
gap_max_ps                                     31.67         28.84         27.58
gap_spread_ps    gap_spread        <= 10 ps    3.85 met      5.65 met      3.30 met
===============  ================  ==========  ============  ============  ============

The driver testbench drives the gate driver with an ideal phase pulse of
one eighth of the period, and its N·D above 1 shows that the driver now
lengthens a pulse (its input nMOS was doubled for matching, Design failures,
section 34). The row asks only for a lower bound.

4.5 Start-up
------------

The start-up testbench runs the whole circuit with ctrl as kit standard-cell
transistors, at fs = 250 MHz, from reset release until the switches run in
order. Its figures are listed in the table below.

==============  ==============  ===========  ============  ============  ============
Figure          Row             Limit        ff_lowv       ss_bcs        ff_wcs
==============  ==============  ===========  ============  ============  ============
ready_delay_ns  startup_ready   60 to 64 ns  62.425 met    62.885 met    62.216 met
bypass_errors   startup_bypass  <= 0         0 met         0 met         0 met
order_errors    startup_order   <= 0         0 met         0 met         0 met
==============  ==============  ===========  ============  ============  ============

4.6 Model
---------

The model testbench takes the model's parameters from block runs at the
crossing, runs the real-number model in Icarus and sets its notch depth at
the default code beside one transistor run of the whole circuit. Its
figures are listed in the table below.

=========================  =======================  =========  ============  ============  ============
Figure                     Row                      Limit      ff_lowv       ss_bcs        ff_wcs
=========================  =======================  =========  ============  ============  ============
depth_error_db             model_agreement          <= 1.5 dB  0.430 met     0.905 met     0.286 met
model_depth_fs100_db                                           27.406        27.740        26.777
transistor_depth_fs100_db                                      27.308        27.661        26.700
model_depth_fs250_db                                           26.692        27.599        25.768
transistor_depth_fs250_db                                      26.262        26.694        25.482
=========================  =======================  =========  ============  ============  ============

5. Failures
===========

Every row is met at every crossing in this run. A run on commit 02041dd,
before the phase path was resized, was met at every crossing as well, with
a code 0 gap of -24.6 ps at ff_lowv and -19.5 ps at ss_bcs (now -1.2 and
-9.6 ps). An earlier run on commit f779074 had two failures, both since
mended in the circuit or the bench and listed in the table below.

============  ========  ===================================  ====================================
Bench         Crossing  Failure in the earlier run           Mend
============  ========  ===================================  ====================================
driver        ss_bcs    transient stopped at 2.89 fs with    current and charge tolerance of the
                        "Timestep too small" on a source     driver bench (design failure 16)
                        holding a top plate, so no figure
shaper        ff_lowv   shaper_step missed, 15.32 ps         larger ramp capacitor, so the gap
                                                             reaches 40 ps one code earlier
                                                             (design failure 12)
============  ========  ===================================  ====================================

6. Benches not run
==================

All six benches ran at all three crossings. The trim, mixing, linearity and
model_trim benches of the sign-off configuration are not the shortest bench
of any block and were not run at the crossings. The mismatch rows were not
run, as stated in section 2. The tone-free leakage run is part of the trim
bench and was not run here either. Hand runs of it at other points of the
supply and temperature range (design review, section 4) found the clock line
at 8 fs over -57 dBm at ff with 1.32 V and -40 C, at 1.08 V and 125 C and at
ss_bcs, and these stand in the pending list.
