..
   datasheet.rst  Dantrap notch filter macro datasheet

=====================================================
Dantrap eight-path notch filter macro, IHP SG13G2
=====================================================

1. Description
==============

Dantrap is a production-trimmed, single-ended eight-path switched-RC notch
filter placed in series between a 50 ohm antenna port and the LNA of a
sub-GHz receiver. It removes the leakage of a co-located transmitter at fs,
and the notch follows the clock alone from 100 to 250 MHz, so one macro
serves the whole band without tuning.

Eight sg13_lv nMOS switches connect rf_in to the top plates of eight 7 pF
cap_cmim capacitors whose bottom plates are joined at rf_out. Each switch
conducts for one eighth of the period 1/fs. Around fs the network acts as a
parallel RLC tank of about 1.9 kohm and 28 pF in series with the 100 ohm
loop of source and load, which gives an ideal depth of 26 dB and a notch
bandwidth of 57 MHz ("Tunable N-Path Notch Filters for Blocker
Suppression: Modeling and Verification", section III-D).

The eight phases come from a master clock at 8 fs. A self-correcting
Johnson counter of true-single-phase-clock flip-flops divides it by eight,
and each phase is decoded from two adjacent counter outputs. The leading
edge of each phase passes a current-starved stage, whose current comes
from a 4-bit binary-weighted trim DAC on static pins. The trim sets the
gap between one switch opening and the next closing. Tapered inverter
chains drive the switch gates, and their last stages are drawn with the
switches and capacitors as the core. An rppd divider holds rf_in, and
through the closed switches every top plate, near 200 mV.

A start-up sequencer (ctrl) in kit standard cells holds every switch
closed after reset, so the filter passes the signal while the counter
starts, and opens the notch 16 fs periods later.

A differential version, dantrap_diff, has an input and an output set of
switches on eight 16.3 pF capacitors and no notch at 2 fs. It shares the
clock path, trim DAC and pulse shapers, and section 11 describes it.

2. Pins
=======

The pins of the macro are listed in the table below. Logic levels are CMOS
at vdd.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
rf_in      analog     From the 50 ohm antenna port. Biased at 200 mV on chip, so
                      the port must be AC-coupled (1 nF in every testbench).
rf_out     analog     To the 50 ohm LNA input. DC-coupled to the bottom plates.
clk8       input      Master clock at 8 fs.
rst_n      input      Asynchronous reset, active low.
enable     input      High runs the notch. Low closes all eight switches at once
                      (bypass) and holds the counter in reset.
trim[3:0]  input      Static trim code, written once at production test.
ready      output     High once the notch runs.
vdd, vss   supply     1.08 to 1.32 V.
=========  =========  ==========================================================

3. Operating conditions
=======================

The macro is specified over the conditions in the table below.

==============================  ======================  ==========================
Parameter                       Range                   Note
==============================  ======================  ==========================
Supply vdd                      1.08 to 1.32 V
Junction temperature            -40 to 125 C
Notch frequency fs              100 to 250 MHz          set by clk8 alone
Master clock clk8               0.8 to 2.0 GHz          8 fs, 40 ps edges
Source and load                 50 ohm
Largest tone at fs              -10 dBm                 transmitter leakage
Reset pulse                     at least 4 clk8 cycles
==============================  ======================  ==========================

4. Operation
============

4.1 Start-up and bypass
-----------------------

rst_n and enable together form the reset of the counter and of ctrl, so
both leave reset on the same clk8 edge. A reset that lasts at least four
clk8 cycles always leaves the counter in its all-zero state, from which
only the first flip-flop can change on the next edge. ctrl is clocked by
the last counter output, whose first rising edge comes four clk8 cycles
after release. While ctrl counts its 16 cycles, bypass is asserted and
every gate driver holds its switch closed, so rf_in reaches rf_out through
the eight capacitors in parallel. On the 16th edge, 124 clk8 cycles after
release, bypass is released and ready rises, and the switches run one at a
time in order.

Taking enable low clears ctrl at once, without a clock edge, so every
switch closes and ready falls. Taking enable high again repeats the
start-up sequence.

4.2 Trim
--------

The trim sets the non-overlap gap of the eight phases and is written once
at production test, at 27 C and 1.2 V, with one code for the whole tuning
range. The tester steps the code up from 0 (smallest gap) and measures
rejection at fs and loss at 1.5 fs at fs = 100 and 250 MHz in each step.
It keeps the first code with at least 21 dB of rejection at both fs. That
code is then checked at 1.32 V, 125 C and at 1.08 V, -40 C. While its
rejection at fs there is under 19 dB, one code wider is taken if it still
meets 21 dB of rejection, 3.5 dB of loss and -10 dB of S11 at 1.2 V, 27 C,
up to three codes past the first. A part with no qualifying code fails
trim. The untrimmed default code is 8.

The same procedure runs on the transistor circuit and on the real-number
model, so the trim can be rehearsed on the model before silicon.

5. Electrical characteristics
=============================

.. include:: results.rst

6. Real-number model
====================

The model (model/notch_model.sv, real-number SystemVerilog run in Icarus)
updates the eight paths as a switched-RC network at every time step. Its
nodes are rf_in, rf_out and the eight top plates, with the 50 ohm source
and load, the path capacitors, and the parasitic capacitance on rf_in, on
each top plate and on rf_out. The nodal equations are solved by backward
Euler, because a closed switch and its top plate have a time constant of
about 1 ps.

The model testbench measures the parameters at the corner being judged.
An AC run of the extracted core gives the capacitances, and a DC sweep of
each switch gives its conductance against gate voltage. A transient of
the phase path (clock buffer, divider, trim DAC, pulse shapers, gate
drivers and core) with rf_in held at its bias gives each switch's gate
waveform. Each switch then follows its conductance over one period,
sampled 2048 times, from which its on-resistance, effective duty cycle and
window centre are also printed. In a trial with rectangular windows of
the same duty cycle the model came out 1.73 dB too deep at ss_cold, where
the gate edges are slow. The model leaves out the 1 nF blocking
capacitor, the bias feed and charge injection, and it is deeper than the
transistors at every corner.

With ideal switches, N = 8, C = 7 pF and 50 ohm terminations the model
gives 26.1 dB of depth and a notch bandwidth of 57.0 MHz (make test in the
CI run of commit 301f809), as the parallel RLC tank predicts ("Tunable
N-Path Notch Filters for Blocker Suppression: Modeling and Verification",
section III-D). The test fails if either figure is off by a factor of 2.

7. Noise
========

The notch is a periodically switched circuit, and ngspice has neither a
periodic noise analysis nor device noise in transient. Every noise figure
in this section is therefore an estimate, and none is backed by a periodic
noise analysis or a measurement.

7.1 Passband noise figure
-------------------------

The passband estimate is equation (12) of "Tunable N-Path Notch Filters
for Blocker Suppression: Modeling and Verification" (section IV-C). The
tank is taken as a short, and the part of each period in which no switch
conducts, (1 - N·D)/fs, acts as a mixer that opens the loop, so the source
and switch noise reach the load directly and folded from every harmonic
of fs. The noise factor is the output noise over the source's own noise at
the load, with A_v = N·D·R_L/R_T and R_T = R_L + R_S + R_SW. The folding
series is summed whole, in closed form. R_SW and N·D are taken by the trim
on the model from block simulations at the kept code and the corner's own
supply and temperature, and the figures at every corner are in section 5.4.
In the CI run of commit 7e4d498 N·D at the kept code lies between 0.9505
and 0.9922, so equation (12) gives an estimate at every corner (at ff_hot
the kept code overlapped before the phase path was resized, and no
estimate was given there).

At fs = 100 MHz the estimate lies about 1.5 to 2 dB below the loss
measured at 1.5 fs, because at 150 MHz the tank, with its notches at 100
and 200 MHz, is no short, and equation (12) does not see that loss. By the
reference paper's rule of thumb (section IV-C) the noise figure at 1.5 fs
lies nearer the measured loss.

7.2 Noise of the switch and the bias feed
-----------------------------------------

The device noise behind these figures is confirmed by a time-invariant
.noise run of one path held on between the 50 ohm ports, with the rppd
bias feed and KLU off (benches/noise.sp). Each part of the output noise
density is divided by the transfer from its own source and set against
4kT times the device's conductance. The results of make noise
(scripts/noise_runs.tcl, schematic cells) are listed in the table below,
alike at both 1.5 fs points. The rppd resistors do make noise.

=======  =========  ===========  =========  ===========  ===============
Corner   R_on       Switch/4kTR  Feed/4kTR  Source/4kTR  One-path NF, dB
=======  =========  ===========  =========  ===========  ===============
tt       8.91 ohm   1.036        1.000      1.000        0.74
ss_cold  12.71 ohm  1.036        1.000      1.000        1.01
ff_hot   8.68 ohm   1.037        1.000      1.000        0.73
=======  =========  ===========  =========  ===========  ===============

The one-path figure has no handover gap and no folding. It stays below the
loss and does not follow the trim code, so it serves only as this check.

7.3 With the transmitter at fs
------------------------------

A -10 dBm transmitter at fs leaves 0.19 V on the path capacitors at the
ideal depth, and each capacitor holds the tone's mean over its own eighth
of the period, so adjacent capacitors differ by up to 0.142 V. The timing
error of each handover moves one step of this staircase and leaves a pulse
at the load of area R_L/R_T times the step times the error, at a rate of
8 fs (reference paper, section IV-F). The jitter of one edge is taken from
a .noise deck for each stage of a leading edge, held at half the supply
(the shaper's ramp at the trip point of its inverter, at code 0), with its
output noise integrated and divided by the stage's slew from a transient
with real edges and loads, and the stages added in quadrature. The jitter
of one edge, from make noise on the cells of commit 10d9e56 (schematic
cells), is listed in the table below.

=======  ===========  ==============  ===============
Corner   Edge jitter  Shaper jitter   Divider jitter
=======  ===========  ==============  ===============
tt       70.0 fs      50.4 fs         45.7 fs
ss_cold  88.7 fs      73.2 fs         47.3 fs
ff_hot   74.1 fs      59.3 fs         41.0 fs
=======  ===========  ==============  ===============

The estimate with the transmitter adds the handover pulses to the equation
(12) factor, with the N·D of the driver testbench's ideal phase pulse. In
that run the pulse gives N·D of 1.024, 1.043 and 1.015 at 100 MHz at tt,
ss_cold and ff_hot, because the gate driver's input nMOS was doubled for
matching, so the driver now lengthens a pulse and the shaper's own pulse
is shorter for the same code 0 gap. Equation
(12) does not cover N·D above 1, so the noise figure with the transmitter
is not given for these cells. The earlier cells of commit 85c8c26 gave 1.3
to 3.5 dB.

7.4 What the estimates leave out
--------------------------------

Equation (12) leaves out the tank's impedance at 1.5 fs, the capacitance
on rf_in and rf_out, the load's noise, the rppd feed (under 0.01 dB in the
noise testbench), mismatch between paths and the drift of the gap. It
takes the source and the switch at one temperature, where a 290 K source
would move the figure by about +0.2 dB at ff_hot and -0.2 dB at ss_cold.

The transmitter-on estimate counts each handover as one edge with the
full step, which is an upper bound within 3 dB because the opening and
closing edges come through separate drivers. It counts only the output
stage of each block, so the inner inverters, the flip-flop's internal
nodes, the decode NOR and the cross-coupled pair's own regeneration are
left out. It leaves out noise below the integration limit, flicker noise
among it (the reciprocal mixing near fs of section IV-F), the master
clock's own phase noise, supply and substrate noise, and any correlation
between handovers, and it takes the tone at the ideal depth, which gives
the largest step.

8. Curves
=========

The transfer around fs at both ends of the tuning range is shown below.
The lines come from the real-number model at tt and the default code, with
the parameters that the model testbench measured in the CI run of commit
7e4d498, and the points are the depths of the whole transistor circuit,
with the extracted core, in the same run. The chart is drawn by
make transfer-png (scripts/transfer.tcl and scripts/transfer_plot.tcl).

.. image:: transfer.png

Rejection at fs and loss at 1.5 fs against trim code are shown below, at
tt, 1.2 V and 27 C, from the whole transistor circuit with the extracted
core at codes 0, 4, 8, 12 and 15. The chart is drawn by make trim-codes
(scripts/trim_codes.tcl) and comes from its run on commit 4e78bcb, which
is before the divider's clock tap for ctrl was added. At code 0 and 8 the
CI run of 301f809 agrees with it to within 0.1 dB.

.. image:: trim_codes.png

This chart was made before the fingers of the extracted core were joined
(Design failures, section 32), which moves rejection at tt by about
0.25 dB, and it has not been drawn again since.

9. Layout
=========

The core holds the eight switches, the eight path capacitors and the last
driver stages. Its 48 capacitor units sit in a common-centroid array with
a ring of dummy units, and the eight phase lines are of equal length. The
core measures 306 by 292 um (0.089 mm2). It passes DRC with no error and
matches its schematic in LVS. Magic's extraction of it, with the fingers
of each device joined into one device as the kit's models expect and every
wiring capacitance kept (1820 fF), is used in every testbench that holds
the core (make layout writes it with layout/extract.tcl and
scripts/core_netlist.tcl). The picture below is drawn by make
layout-png (layout/png.py) from the GDS of layout/core.tcl.

.. image:: core_layout.png

10. Verification
================

Every row above is judged by the project's sign-off in CI, which builds
the core layout, its extraction and the gate netlist of ctrl from source
and runs every
testbench at tt, ss_cold and ff_hot, and in five fixed-seed mismatch
samples at tt. Four planted faults are run as copies and each must fail
its row. They are a bypass gate drawn as a NAND2 in gate_driver (fails
the notch testbench), one switch gate wired to its neighbour's driver
(fails the model's agreement), a capacitor unit whose top plate misses
its via (fails the core's LVS) and ctrl releasing the bypass after 8
cycles (fails the logic testbench). All four were caught in the CI run of
commit 7e4d498.

In the CI runs of commits 7e4d498 and 13e1912 every locked row was met
and all four planted faults were caught, with the same figures in both. Open items, each in the pending list with its
figure, are the gap spread in mismatch sample 5 (23.6 ps against 22 ps)
and the clock leakage at 250 MHz in mismatch samples 1, 3, 4 and 5
(-50.7 dBm at 8 fs and -46.0 dBm at 24 fs in sample 3, against -57 and
-47 dBm). The leakage rows at the three corners are met (-58.9 dBm at
ss_cold is the worst line below 1 GHz). Hand runs found the 8 fs line over
its limit at points of the supply and temperature range that sign-off does
not run (design review, section 4). The run of 13e1912, which signed off the differential
version beside the single-ended macro, took 61.0 minutes of wall time and
444.7 CPU minutes on 8 cores, over the budget of 45 minutes and 250 CPU
minutes, which stands pending. The tt notch pair took about 164 CPU
seconds (single-ended) and 186 (differential) in that run. The differential version's configuration runs its own trim,
mixing, notch, driver and start-up testbenches at the same corners and
samples, and its planted fault, the out_n switch of capacitor 0 driven
from phase 0 in place of phase 4, was caught by the loss in bypass. Its
one open row is the switch-gate edge at ss_cold, 54.6 ps against 50 ps. The block testbenches, the start-up
testbench and the model were run at the crossings of supply, temperature
and passives on the same cells, and every row was met there.

11. Differential version
========================

The differential version, dantrap_diff, removes the even-harmonic
responses of the single-ended filter, whose next notch at 2 fs costs
about 15 dB there. Eight capacitors of 16.3 pF each have an input set and
an output set of switches, 32 sg13_lv nMOS switches of 88 um in all.
Capacitor k is switched to in_p and out_p in phase k and to in_n and
out_n in phase k+4, which is the structure of the reference paper
("Tunable N-Path Notch Filters for Blocker Suppression: Modeling and
Verification", sections II and V), so each phase drives four switches.
The clock buffer, divider, trim DAC and pulse shapers are those of the
single-ended macro, and the gate drivers and last stages are sized for
four switches. An rppd divider holds all four ports, and through the
closed switches both plates of every capacitor, near 200 mV, so the
application AC-couples all four. The trim is the procedure of section
4.2, run on the differential circuit.

The pins of the differential version are listed in the table below. The
control pins are those of the single-ended macro.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
in_p       analog     From the balun's positive line, 50 ohm. Biased at 200 mV,
                      AC-coupled (1 nF in every testbench).
in_n       analog     From the balun's negative line, as in_p.
out_p      analog     To the LNA's positive input, 50 ohm. Biased at 200 mV,
                      AC-coupled.
out_n      analog     To the LNA's negative input, as out_p.
clk8       input      Master clock at 8 fs.
rst_n      input      Asynchronous reset, active low.
enable     input      High runs the notch. Low forces the bypass pattern below
                      and holds the counter in reset.
trim[3:0]  input      Static trim code, written once at production test.
ready      output     High once the notch runs.
vdd, vss   supply     1.08 to 1.32 V.
=========  =========  ==========================================================

In bypass, after reset and during ctrl's 16-cycle wait, phases 0 to 3 are
held high and phases 4 to 7 low, so capacitors 0 to 3 carry in_p to out_p
and capacitors 4 to 7 carry in_n to out_n. Closing all 32 switches, as the
single-ended bypass does, would join in_p to in_n and out_p to out_n
through a few ohms. Every gate driver is the same cell with a force-high
and a force-low pin, so the running phases see identical drivers.

The clock lines at the input port are held in two parts. The differential
lines are held to the receiver limits of section 5, into the 100 ohm
differential port. The common-mode lines reach the antenna through the
application's balun, whose common-mode rejection is taken as 20 dB, so
they are held to those limits plus 20 dB, into the 25 ohm of both lines
together. A balun of less rejection needs the common-mode lines of
section 11.4 read against its own figure.

The differential S21 from 0.5 fs to 3 fs is shown below beside that of the
single-ended filter, at tt, fs = 100 MHz and the default code, from
transistor runs of both whole circuits (make s21-png).

.. image:: s21.png

The differential runs settle for 60 ns before their window, as the
single-ended ones do. Their larger capacitors settle more slowly, so the
rejection at fs below reads up to 0.28 dB under a 120 ns run at ss_cold
(0.08 dB at tt), while loss and S11 have settled (Design failures,
section 43).

.. include:: results_diff.rst
