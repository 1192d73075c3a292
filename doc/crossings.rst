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

=======  ==================  ===================================  ================
Bench    Deck                Blocks                               Core netlist
=======  ==================  ===================================  ================
divider  benches/divider.sp  clock buffer, counter, shaper loads  not instantiated
shaper   benches/shaper.sp   pulse shapers, trim DAC              extracted layout
driver   benches/driver.sp   gate driver, switch path, bias       extracted layout
notch    benches/notch.sp    core, bias, whole circuit            extracted layout
=======  ==================  ===================================  ================

The core is simulated from its extracted layout (build/layout/core.gds) in
every bench that holds it. Every other cell is simulated from its schematic.
Because of those schematic cells, signoff words every verdict of this run as
"on the schematic", including the ones on benches that hold the extracted
core.

Every row whose figure comes from one of these benches is judged. These are
the project rows on the blocks, the locked rows function_typical and
function_corners on the rejection at fs (at least 18 dB), the locked power row
and the project row gap_spread. The option ``--corner`` places every row at
the crossing, so function_typical and power, which the specification judges
at tt alone, also carry a verdict here. The mismatch rows function_mismatch and
gap_spread_mismatch are left out by ``--samples 0``. The notch bench also
prints the passband loss at 1.5 fs (loss_db) and S11 (s11_db). At the default
code these two are informative, as the specification bounds loss and S11
only after trim.

3. Run
======

Every figure in this document comes from one run, started on 2026-12-23 at
01:52 UTC in a checkout of commit 02041dd. It took 11.6 min of wall time on
three cores. During the run only the pending list of the sign-off changed,
and no deck, cell, script, layout or configuration did. The command was the
following. ::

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
clock_edge_ps        divider_clock_edge  <= 40 ps    35.192 met    38.516 met    28.304 met
sequence_errors_2g5                                  0             0             0
power_uw                                             1042          920.81        1625.1
===================  ==================  ==========  ============  ============  ============

4.2 Pulse shaper
----------------

The shaper bench steps the trim code from 0 to 15 at fs = 250 MHz and
measures the non-overlap gap between adjacent phases. Its figures are
listed in the table below.

===============  ================  ==========  ============  ============  ============
Figure           Row               Limit       ff_lowv       ss_bcs        ff_wcs
===============  ================  ==========  ============  ============  ============
gap_code0_ps     shaper_overlap    <= 0 ps     -24.57 met    -19.53 met    -9.28 met
gap_code4_ps                                   -16.9         -2.5          0.32
gap_code8_ps                                   -1.99         25.15         16.62
gap_code15_ps    shaper_range      >= 40 ps    64.06 met     164.37 met    89.88 met
max_step_ps      shaper_step       <= 15 ps    13.04 met     11.62 met     9.14 met
max_step_all_ps                                17.14         37.02         18.61
nonmonotonic     shaper_monotonic  <= 0        0 met         0 met         0 met
lost_codes                                     0             0             0
bias_mv                                        434.97        577.46        451.06
dac_power_uw                                   46.08         36.223        63.229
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
edge_ps             gate_edge          <= 50 ps    37.989 met    43.911 met    29.87 met
nd_fs250            edge_duty_fs250    >= 0.88     0.94054 met   0.93945 met   0.95513 met
nd_fs100            edge_duty_fs100    >= 0.95     0.98282 met   0.98603 met   0.98727 met
ron_ohm             switch_resistance  <= 14 ohm   11.465 met    12.709 met    8.6793 met
cin_pf              rf_in_capacitance  <= 1.0 pF   0.75053 met   0.75616 met   0.74607 met
rise_ps                                            34.271        41.919        27.195
fall_ps                                            37.989        43.911        29.87
bias_mv                                            179.99        180           219.98
driver_power_uw                                    185.48        164.44        288.49
delay_rise_out_ps                                  186.32        272.31        141.04
delay_fall_out_ps                                  169.02        263.11        126.76
delay_rise_gate_ps                                 211.01        315.39        158.42
delay_fall_gate_ps                                 203.39        315.91        151.93
==================  =================  ==========  ============  ============  ============

4.4 Whole circuit
-----------------

The notch bench runs the whole circuit at the default code with fs = 250 MHz.
It is the shortest bench of the core, the bias and the circuit as a whole.
Its figures are listed in the table below.

===============  ================  ==========  ============  ============  ============
Figure           Row               Limit       ff_lowv       ss_bcs        ff_wcs
===============  ================  ==========  ============  ============  ============
rejection_db     function_typical  >= 18 dB    24.167 met    26.545 met    24.63 met
rejection_db     function_corners  >= 18 dB    24.167 met    26.545 met    24.63 met
loss_db                                        1.659         2.2           1.377
s11_db                                         -11.738       -11.173       -12.602
supply_power_mw  power             <= 6 mW     2.8981 met    2.6267 met    4.5166 met
gap_min_ps                                     -5.99         20.09         13.85
gap_max_ps                                     -1.9          25.53         16.73
gap_spread_ps    gap_spread        <= 10 ps    4.09 met      5.45 met      2.88 met
===============  ================  ==========  ============  ============  ============

5. Failures
===========

Every row is met at every crossing in this run. An earlier run on commit
f779074 had two failures, both since mended in the circuit or the bench
and listed in the table below.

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

All four block benches ran at all three crossings. The trim, mixing and
linearity benches of the sign-off configuration are not the shortest bench of
any block and were not run at the crossings. The mismatch rows were not run,
as stated in section 2.
