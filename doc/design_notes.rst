Design failures
===============

1. Overlapping phases at the default code
-----------------------------------------

The first whole-circuit run at tt gave 17.0 dB of rejection at code 8,
because adjacent gates overlapped by 18 to 62 ps. The pulse_shaper bench
showed the cause: the trailing-edge ramp was slower than the leading one,
so codes 0 to 12 all overlapped. The trailing-edge source was widened from
8 to 10 units, which gives -39, +31 and +112 ps at codes 0, 8 and 15 at tt,
and the whole circuit then gave 27.1 dB at code 8.

2. Shaper bench window too short at ss_cold
-------------------------------------------

The starved delay from divider edge to gate is about 1.8 ns at ss_cold, so
the gate edges of the measured handover fell after the end of the 10.6 ns
transient and the run failed. The transient now runs to 12 ns.

3. Operating point falling back to a transient one
--------------------------------------------------

ngspice reported "Transient op started" on the whole circuit and left the
counter latches undefined. A shunt of 1e11 ohm on every node (rshunt) lets
the operating point converge.

4. Measurement window starting late
-----------------------------------

The first sample saved after tstart lands just after it, so a window that
began exactly at tstart missed its first point. The decks save from one
nanosecond before the window.

5. Trim and mixing benches without a circuit
--------------------------------------------

The first CI run gave no value for any trim or mixing row. Their command
benches named only core in their cell key, so the netlist that signoff
hands to a command held no clock_buffer and ngspice stopped on an unknown
subcircuit. The pool also ran one simulation at a time, because signoff
limits its runs to one thread and nproc then prints 1. Both benches now
name every leaf cell, and the pool takes its size from nproc --all shared
among the runs that signoff starts side by side.

6. Divider states read at a fixed time
--------------------------------------

The divider bench read 20 wrong states at 2 GHz at ss_cold, and at
2.5 GHz at tt, while the whole circuit ran its phases in order at ss_cold.
The bench read each state at 85 % of the master period after the source
clock edge, which the buffered clock and the flip-flop's clock-to-output
delay overrun at ss_cold, so every state was read one edge late. The
bench now reads each state 10 ps before the next rising edge of the
buffered clock, where the flip-flops take it in, and reads no wrong state
at ss_cold at either frequency.

7. Starved ramp too slow at ss_cold
-----------------------------------

At ss_cold the pulse_shaper bench lost phase 1 at code 15: the leading-edge
ramp, fed by the smallest trim current at the slow corner, did not reach
its threshold before the phase ended, and the gap between codes 13 and 14
already grew by 93 ps. This is the 1/I spread of finding R9. The phase path
must be reworked to the matching budget of finding R13, and until then the
bench prints the figures that rest on a lost code as failed.

8. A void run read as a broken bench
------------------------------------

The notch and linearity scripts exited non-zero when the circuit voided its
run (phases out of order, or switches that never close). signoff takes a
non-zero exit as a bench that could not run, not as a missed row, so the
planted gate_driver fault that holds every switch open would not have
counted as caught. A run that the circuit voids now prints its figures as
failed and gives the reason in its log, while a missing, garbled or
erroneous simulation still exits non-zero. The trim and mixing benches do
the same when a part fails trim.

9. Settle longer than needed
----------------------------

Every whole-circuit run settled for 80 ns before its window at both fs, so
one run was two transients of 88 ns at 250 MHz and 100 ns at 100 MHz. An
estimate from the tank of about 1.9 kohm and 28 pF behind the 100 ohm loop
rests on the N-path factor, and the gate timing also settles from the
operating point, so the settle was measured rather than derived.

The notch deck was run at tt and code 8 with settles from 20 to 160 ns at
each fs. Each deck was the one written by
``signoff sim signoff/dantrap.toml notch --corner tt --samples 0``, with
its fs and settle lines replaced, run with ``ngspice -b run.sp`` in a
folder of its own beside that run's cells and .spiceinit, and read with
``tclsh scripts/notch_post.tcl`` (SIGNOFF_DIR set to the folder and
SIGNOFF_VDD to 1.2). The figures are listed in the table below.

========  ===========  ==============  =========  ========  =================  ================  ===========
fs (MHz)  Settle (ns)  Rejection (dB)  Loss (dB)  S11 (dB)  Smallest gap (ps)  Largest gap (ps)  Spread (ps)
========  ===========  ==============  =========  ========  =================  ================  ===========
250       20           20.378          2.066      -11.343   24.10              55.97             31.87
250       30           25.077          1.985      -11.461   21.03              58.38             37.35
250       40           26.605          1.981      -11.484   19.72              60.28             40.56
250       50           26.977          1.988      -11.473   18.31              60.89             42.58
250       60           27.036          1.990      -11.496   17.80              61.69             43.89
250       80           27.073          1.990      -11.484   17.05              61.94             44.89
250       100          27.078          1.991      -11.501   16.93              62.44             45.51
250       120          27.080          1.991      -11.500   16.78              62.15             45.37
250       160          27.079          1.991      -11.495   16.74              62.17             45.43
100       20           20.173          2.313      -8.993    24.00              54.87             30.87
100       30           25.318          2.701      -8.642    21.47              57.24             35.77
100       40           27.027          2.617      -8.716    19.79              59.17             39.38
100       50           27.456          2.636      -8.698    18.79              60.35             41.56
100       60           27.561          2.631      -8.698    19.25              61.51             42.26
100       80           27.587          2.631      -8.697    18.39              62.09             43.70
100       100          27.587          2.632      -8.695    18.13              62.24             44.11
100       120          27.588          2.632      -8.695    18.05              62.30             44.25
100       160          27.588          2.632      -8.695    18.02              62.31             44.30
========  ===========  ==============  =========  ========  =================  ================  ===========

The settle kept at each fs is the shortest whose rejection, loss and S11
all lie within 0.1 dB of the run with twice that settle. At both fs this
is 60 ns, where rejection differs by 0.044 dB (250 MHz) and 0.027 dB
(100 MHz) from the 120 ns run. A settle of 50 ns misses by 0.101 dB and
0.131 dB against 100 ns. The notch deck and every trim run now settle
for 60 ns, so a run is two transients of 68 ns at 250 MHz and 80 ns at
100 MHz. The deck saves only the nodes that are measured (rf_out, port,
src, the supply current and the eight gates).

Note that the handover gaps settle more slowly than the notch. At 60 ns
the spread reads 1.5 ps (250 MHz) and 2.0 ps (100 MHz) below the 120 ns
run, and the smallest gap up to 1.2 ps above it. The gap rows are far
from their limits today, but a circuit that comes within 2 ps of them
must be run again with a settle of 120 ns.

The settle was checked once more after the phase path was reworked
(note 10). The notch deck at tt and fs = 250 MHz gave 25.113 dB of
rejection, 1.551 dB of loss, -12.204 dB of S11 and a gap spread of
3.88 ps with 60 ns of settle, and 25.127 dB, 1.551 dB, -12.176 dB and
3.74 ps with 120 ns, so 60 ns still holds.

10. Eight gaps from sixteen ramps
---------------------------------

The first phase path made each gap the difference of two starved ramps of
about 1 ns, one for each edge, each biased by a small mirror of its own
and the trailing one by a local copy of the reference. The eight gaps
spread from 18 to 63 ps at tt with no mismatch, and mismatch sample 3
overlapped at every handover and fell to 13.2 dB of rejection (finding
R13). Only the leading edge is now starved. Its ramp falls from vdd
through a 16 um source biased by one node (nbias) that the trim DAC
shares with all eight shapers, and the trailing edge passes three
inverters with a small capacitor on the middle one. The starved part is
60 to 250 ps long, so a few percent of current mismatch costs a few
picoseconds. The spread without mismatch is 3.4 to 5.4 ps at the three
corners, and 13.6 to 19.7 ps in the five mismatch samples at the default
code (CI run of commit 31bd310, extracted core).

11. Counter outputs that do not switch together
-----------------------------------------------

q and qb of each flip-flop reached the shapers through different paths
(qb one inverter earlier), and each flip-flop output carried a different
load (next stage, feedback term), so the q-to-qb skew ranged from -33 to
+14 ps across the four flip-flops. Four handovers start on q and four on
qb, which split the gaps into two groups (finding R15). Both outputs are
now taken from the flip-flop's own output s through one inverter delay
each (two small inverters for q, a pass gate and an inverter for qb),
with a cross-coupled pair across them. In hand runs of the whole
circuit at code 4 the rise-plus-fall difference of q and qb was 1.4 ps at
tt, 3.1 ps at ss_cold and 0.6 ps at ff_hot. The flip-flop's output
inverter was widened afterwards (note 13), and then the gaps after rising
and after falling counter edges differed by about 3 ps at tt and ff_hot
and 4 ps at ss_cold at code 8 (hand runs, schematic core); the difference
of q and qb alone was not measured again.

12. Starved delay spread over corners
-------------------------------------

The trim current comes from an rppd resistor into a diode, so it follows
vdd minus the gate-source voltage. The starved delay at a given code is
about three times longer at ss_cold than at ff_hot, while the trailing
inverters change less. With a base leg of nine units the gap could not
reach 40 ps at ff_hot without steps of more than 15 ps at ss_cold. The
base leg is six units, the steps are judged over the usable range (code
0 up to the first code whose gap reaches 40 ps, finding R9), and the
zero-gap point lies near code 1 at ss_cold, code 3 at tt and code 8 at
ff_hot (shaper bench, schematic with the extracted core). At the crossing ff with 1.08 V and 125 C the step first reached
15.3 ps, and the ramp capacitor was enlarged until the gap reaches
40 ps one code earlier there.

13. Counter outputs late at 2.5 GHz
-----------------------------------

After the output stage of note 11 the divider bench read 20 wrong
states at 2.5 GHz at ss_cold, while the flip-flops counted correctly.
The output stage adds nearly a 2.5 GHz period of delay at ss_cold, so
the outputs were still moving when the bench read them. The flip-flop's
own output inverter was widened by half to drive the new stage, which did
not change the reading. The bench now
reads the state on the flip-flop outputs (s0 to s3), and the phase order
at the outputs is checked in every whole-circuit bench. The 2 GHz clock
of fs = 250 MHz has no wrong state at any corner or crossing.

14. Clock edge over 40 ps at ss_cold
------------------------------------

The buffered clock edge was 46 to 47 ps at ss_cold against the 40 ps
budget of the divider. The last two stages of clock_buffer were widened
(18 and 40 um of pMOS), which gives 39.0 ps at ss_cold and 38.5 ps at
the ss crossing with bcs passives.

15. Top-plate wiring of the drawn core
--------------------------------------

The first core layout gave 141 to 166 fF of wiring on each top plate,
because rows of alternating paths made every arm cross two or three
plates of its partner path, and the full-length Metal2 on each
source-drain strip of the switch coupled rf_in to the top plate. Each
path now takes three-row blocks in its two columns, and the Metal2 cover
of the strips was cut to about 40 %, which gives 102 to 126 fF. The
phase lines gN carry 43 fF each against the 10 fF estimated before the
core was drawn, and the gate edge at ss_cold is 43.9 ps with the
extracted core.

16. Driver bench stalled at the ss crossing with bcs passives
-------------------------------------------------------------

With the extracted core, ss devices and bcs passives, the driver bench
transient stopped in its first femtoseconds with "timestep too small" on
a source holding a top plate. The bench now runs with an absolute
current tolerance of 0.1 nA (the smallest current it reads is about
0.4 mA) and a charge tolerance of 1e-16 C.

17. Shaper bench away from the whole circuit
--------------------------------------------

The shaper bench fed the shapers from ideal counter edges through 300 ohm,
and its gap at code 0 read +0.4 ps at ss_cold where the whole circuit ran
with -18 ps, because the real counter outputs have other edges and a
q-to-qb skew of their own. The bench now runs the real clock buffer and
divider in front of all eight shapers. It also read a gap of -3.9 ns at
code 15 at tt once the ramp capacitor grew. At the second handover gate 0
fell before 9 ns and gate 1 rose after it, so that rise was paired with
the fall of the next handover.
The gap is now read after 10 ns, between the second and the third handover
after reset.

18. Power grid wider than the first ctrl floorplan
--------------------------------------------------

The first floorplan of ctrl, a core 40 um wide, stopped the stock flow
with PDN-0185, because the platform's TopMetal1 straps need more width.
The core is now 60 um wide, on a die of 95 by 95 um.

19. Empty flow reports on a clean design
----------------------------------------

The router's antenna log and its DRC report are empty when the design is
clean, so the flow script found nothing to read. The antenna count now
comes from check_antennas in the timing session and the router's count
from its log, and an empty or missing log still fails the run.

20. Shorter runs of the whole circuit
-------------------------------------

Two changes to the notch testbench were tried at tt to shorten CI. A
settling time of 40 ns in place of 60 ns moved rejection at fs from
25.57 dB to 25.27 dB, so the settling is not yet complete and 60 ns stays.
A largest time step of 20 ps in place of 10 ps gave 25.58 dB but took
5.2 minutes, on a machine that other runs shared, against 3.1 to
4.6 minutes a corner with 10 ps in the CI run of 31bd310. No saving was
seen, so 10 ps stays.

21. Sequencer clock load on one counter output
----------------------------------------------

With ctrl's five flip-flop clock pins on q3, the two handovers that start
on q3 (3-4 and 7-0) moved, and the gap spread at code 8 grew from 3.9 ps
to 50.2 ps at tt. One kit buffer at ctrl's clock input still left 9.8 ps
at tt and 16.9 ps at ss_cold. The divider now gives ctrl its own clock
through two small inverters on q3, and each of the other seven outputs
carries the same first inverter, so every output is loaded alike.

22. Synthesis of ctrl for the start-up testbench
------------------------------------------------

Four faults were met while the gate netlist of ctrl was built for
ngspice. Yosys called bypass and ready undriven because it did not know
the kit cells' pin directions, so the Liberty is now read before the
check. clkbufmap inserted nothing because the kit cells carry no clock-pin
attribute, so the flip-flop clock pins are marked as clock sinks. A copy
in which ready and bypass were one net could not be written, because a
SPICE subcircuit cannot join two ports without a device, so such outputs
get a buffer. Escaped net names written after splitnets were rejected by
the converter, which now reads them.

23. Rectangular conduction windows in the model
-----------------------------------------------

With each switch modelled as a rectangular window of its effective duty
cycle and centre, the model came out 1.73 dB deeper than the transistors
at ss_cold and 250 MHz, against the 1.5 dB allowed, because the gate edges
are slow there and the switch conducts through them. The model testbench
now gives the model each switch's conductance g(v_gate(t)), sampled 2048
times per period from the phase-path run, and the difference at ss_cold
fell to 1.30 dB. Switch resistance, effective duty cycle and window are
still derived and printed.

24. Settling of the phase-path run
----------------------------------

With 30 ns of settling before the gate waveforms were read, two windows
that cross the period boundary moved by up to 9 ps against a 60 ns run,
although the depth changed by only 0.001 dB. The phase-path run now
settles for 40 ns.

25. A neighbour-gate fault the transistors did not show
-------------------------------------------------------

The first planted neighbour-gate fault tied the core's gb1 pin to drive0's
output and left drive1's output open. The transistors gave 26.88 and
25.49 dB against 26.90 and 25.57 dB, so the model's agreement was still
met, and the cause was not found. The planted fault now replaces gb1 by
gb0 throughout the notch cell, so drive0 and drive1 drive one net, and
the transistors fall to 23.2 dB at 100 MHz at tt, 3.8 dB from the model.

26. Small model faults
----------------------

A vector made with let in the DC sweep is not visible after the AC run in
ngspice, so the constant is written inline. The conductance of an open
switch read slightly negative and stopped the model, so it is clamped at
zero. Two linearly interpolated windows with no gap overlapped by one
sample in a test, which cost 3 dB, so that test leaves one sample of gap.

27. Gap spread over 22 ps in a mismatch sample
----------------------------------------------

In the CI run of commit 301f809 the gap spread in mismatch sample 3 at tt
was 25.17 ps against the 22 ps of finding R16, where the run of 31bd310
had 19.7 ps at most. The divider's clock tap and ctrl added devices to
the netlist, so each sample's draws fell on other devices and the five
samples are five other parts. Their spreads of 12.4 to 25.2 ps point to a
sigma of 5 to 7 ps a gap, above the 4 ps budget, so the earlier pass was
not a margin. Rejection at fs in the same samples stays at 25.1 dB or
more.

The starved source of the leading edge was taken for the cause first.
With it and the trim DAC's diode at four times the area (32 um by 0.5 um
and 3.2 um by 0.5 um, so the mirror ratio is kept), sample 3 still spread
by 26.4 ps. The pattern of the eight gaps in each sample stayed as before,
shifted by about 12 ps, because the longer channel moved the nominal gap
(to 6 to 11 ps at tt and -16 to -13 ps at ff_hot), so the source is not
the main contributor and the change was not kept.

The same five samples were then run with the mismatch of one block
switched off (mm_ok=0 on its devices). Without the pulse shapers' mismatch
the spread was 6.8 to 14.2 ps, without the divider's 12.5 to 18.7 ps and
without the gate drivers' 12.2 to 19.1 ps, against 12.4 to 25.2 ps with
all of it, so the pulse shaper is the block to mend first. Within the
shaper, the same runs without the mismatch of the leading-edge devices
(precharge, switch, trip and late inverters) gave 14.1 to 25.9 ps, without
the trailing inverters 13.0 to 22.9 ps, and without the four devices of
the NOR decode 13.8 to 17.8 ps. The NOR decode, with nMOS of 1 um, is the
largest single contributor.

The NOR decode was then widened to twice its width (nMOS 2 um, pMOS
8 um). The five samples spread by 13.1 to 24.0 ps, so sample 3 still
missed 22 ps, and the gap at code 0 at ss_cold rose to +3.2 ps, which
would miss the overlap that the shaper bench asks for. The change was
not kept. With the decode at four times the area (nMOS 4 um, pMOS 16 um)
the samples spread by 12.8 to 22.5 ps, still over 22 ps, and the gap at
code 0 at ss_cold rose to +20.9 ps. The decode alone cannot bring the
spread under 22 ps, so the trailing inverters and the divider outputs must
be matched better too, and the ramp retuned for the overlap at ss_cold.
None of the three changes was kept.

28. Looser tolerances on the whole circuit
------------------------------------------

Method trap with reltol 2e-3, in place of gear with 1e-3, was run on the
notch deck at tt beside the deck as signed off, one thread each. It took
187.5 CPU seconds against 205.2 (8.6 % less), and moved rejection at fs by
0.08 dB, loss by 0.01 dB and S11 by 0.004 dB, but the harmonic-mixing
images by 1.6 dB (0.5 fs) and 3.8 dB (2.5 fs) and three of the eight
handover gaps by 0.45 to 0.57 ps. The images and gaps miss the 0.1 dB and
0.5 ps that a shorter run must keep, so the tolerances stay as they are.

29. Clock line at 8 fs over the receiver limit at tt
-----------------------------------------------------

The first tone-free run, at tt, code 0 and fs = 250 MHz, read the line at
8 fs (2 GHz) at -54.8 dBm against the -57 dBm that every line with k up to
9 is held to, and the 16 fs line at -52.2 dBm against -47 dBm. The lines
at 8 fs and 16 fs come from the handovers, where the closing and the
opening switch move charge into rf_in at slightly different times, so
they follow the gaps. In the CI run of 23f9ec5 the lines are worst at
ff_hot, where the 8 fs line reads -42.4 dBm and the 24 fs line -38.8 dBm
at 250 MHz, and in mismatch sample 5 (-45.7 dBm at 8 fs). Only ss_cold
meets every limit at 250 MHz. The rows stand in the pending list with
their figures, and the handovers are to be charge-balanced next.

With the fingers of the extracted core joined (section 32), which removes
fringe capacitance between each gate and rf_in, the CI run of 85c8c26
read the 8 fs line at tt at -63.2 dBm, within its limit, and every line
at 100 MHz within its limits at every corner and in every sample. At
250 MHz the 8 fs line still reads -46.1 dBm and the 24 fs line -41.6 dBm
at ff_hot, and mismatch samples 1, 3 and 5 miss, with -50.1 dBm at 8 fs
in sample 5 the worst.

30. Settle of the whole-circuit runs
------------------------------------

Runs of 160 ns at tt, ss_cold, ff_hot and mismatch sample 1 (250 MHz)
were read with the window sliding from 12 ns on, to find what sets the
60 ns settle. Two faults were found on the way. The tone reading stopped
at the last time step inside the window, so the same 60 ns window of two
runs gave images 0.5 and 1.6 dB apart and S11 0.02 dB apart, and the
window edges are now interpolated. The 60 ns run has not settled at
ss_cold either, where rejection at fs reads 0.13 dB below the 92 ns window
and the 0.5 fs image 2.4 dB away.

Against the 92 ns window, rejection at fs binds first (0.82 dB short at
ss_cold with a 44 ns settle), then the images. Loss and S11 are within
0.1 dB from 28 ns, the gaps within 0.5 ps from 20 ns, and power from
12 ns. Initial conditions on the top plates brought rejection within
0.1 dB at 38 ns in place of 48 ns at tt, but the values depend on the
corner's gate timing and bias and would have to come from another run,
and path 0 overwrites its capacitor while the divider is held in reset.
An extrapolation of the residue from three windows one period apart
(Aitken's delta-squared) held rejection within 0.02 dB from a 20 ns
settle, but the images bind at 0.10 dB with a 44 ns settle at ss_cold and
in sample 1, where a second mode biases the limit, and the saving was
11 % (175.9 against 198.5 CPU seconds for the tt pair, run side by side).
No shorter settle was taken, so every whole-circuit run still settles for
60 ns.

31. Leakage lines at a tenth of the reltol
------------------------------------------

make leakage-tolerance ran the tone-free runs at tt and code 0 at reltol
1e-3 (as signed off) and 1e-4, at both fs. At 1e-4 the operating point
failed every gmin and source step and fell back to a transient one, which
the log check rejects, so the tighter runs raise ngspice's iteration
limits (itl1 and itl2 of 5000), which do not change the accuracy of a
converged point. Every line within 15 dB of its limit agreed within
0.55 dB (-54.80 against -54.59 dBm at 8 fs and -52.13 against -51.83 dBm
at 16 fs at 250 MHz, -69.95 against -70.50 dBm at 8 fs at 100 MHz), so the
worst line of each band, which the rows hold, is read within 1 dB. Lines
further below their limits did not agree: the largest differences were
9.9 dB at 4 fs (100 MHz, -97.4 against -107.3 dBm) and 6.9 dB at 10 fs
(250 MHz, -80.3 against -87.2 dBm), and the loose run read up to 1.5 dB
lower than the tight one on lines with 16 dB or more of margin. At reltol
1e-3 the lines below about -75 dBm are therefore not resolved, and the
leakage table gives only the worst line of each band.

32. Fingers of the extracted core simulated one by one
------------------------------------------------------

Magic writes each finger of a multi-finger PCell as a device of its own,
so the extracted core held 288 MOS (the 20 fingers of each switch, the 12
and 4 of each last stage) against 24 in the schematic. The kit's model
divides the outer fringe capacitance (cfrw) by ng, so a finger simulated
alone carries the fringe of a one-finger device. An AC run of one switch
at tt gave 146 fF of gate capacitance for 20 separate fingers of 5 um
against 108 fF for the same device as one with ng = 20, at the same drain
current. The extracted core therefore loaded the drivers and rf_in with
fringe that the drawn device does not have, and it was 49 % of the MOS
that every whole-circuit run evaluates.

The core is now extracted by layout/extract.tcl, and
scripts/core_netlist.tcl joins the parallel fingers of each device into
one with ng fingers and the summed widths, areas and perimeters, keeps
every wiring capacitance of Magic's extraction (1820 fF), and names the
phase lines and top plates as in the schematic. Both configurations
simulate this netlist. The notch deck at tt, run side by side with one
thread each, took 145.0 CPU seconds against 223.3 with the fingers apart
(35 % less), and read 25.75 dB of rejection against 25.50 dB, 1.60 dB of
loss against 1.63 dB, -12.45 dB of S11 against -12.07 dB, 3.12 mW against
3.39 mW and handover gaps 0.4 to 1.0 ps wider. The core's capacitance on
rf_in with every switch open fell from 0.744 to 0.592 pF at tt. These
figures move because the view is corrected, not because a run is
shortened, so they are not held to the 0.1 dB of a shorter run. Every
mismatch sample draws fewer numbers, so the five samples are other parts
than before.

The target was run again after the fingers of the extracted core were
joined (section 32). The lines within 16 dB of their limits agreed within
0.91 dB, the looser run reading lower on each of them (-63.21 against
-62.47 dBm at 8 fs, -60.00 against -59.18 dBm at 16 fs and -59.56 against
-58.65 dBm at 24 fs, all at 250 MHz), and the largest difference was
10.8 dB on the 4 fs line at 100 MHz (far below its limit). The worst line
of each band therefore still holds 1 dB, but with less than 0.1 dB to
spare at 24 fs, and every other line does not.

33. Code 0 gap moving with process, supply and passives
-------------------------------------------------------

The clock lines at 8, 16 and 24 fs come from the handovers. Hand runs of
the tone-free leakage deck at ff_hot, 250 MHz and codes 0, 4, 7 and 9 on the
cells of commit cd9b0d1 (extracted core of the CI run of 85c8c26) read the
8 fs line at -46.1, -53.3, -57.8 and -46.4 dBm for mean gaps of -17.1,
-10.3, -2.1 and +5.9 ps. The line grows with the distance of the mean gap
from about -5 ps, where the charge that the closing switch gives rf_in and
the charge that the opening switch takes from it arrive together. Every
part keeps code 0, so the code 0 gap must sit near that point at every
corner, and the trim cannot move it there because it keeps the first code
that reaches 21 dB.

The code 0 gap of the shaper bench was -4.0 ps at ss_cold, -6.0 ps at tt and
-15.8 ps at ff_hot, and -19.5 ps at ss_bcs and -24.6 ps at ff_lowv at the
crossings. Two causes were found. The rppd reference made the ramp current
follow the resistor corner (15 ps between ss_cold and ss_bcs), and the
starved delay shrank further at the fast corner than the inverters of the
trailing edge. The reference is now an nMOS of 1.0 um by 1.2 um held on by
vdd, so the ramp current follows the drive of the inverters. With MOS
capacitors, a minimum length left ff_hot 9 ps deeper in overlap than
ss_cold (-20.8 against -11.6 ps) and a 16 um channel left ss_cold 22 ps
deeper (-23.7 against -1.6 ps). Both
capacitors of the shaper stay cap_cmim, because one MOS and one MIM
capacitor moved the slow-corner gap by 25 ps with the passives. The trip
nMOS of the ramp is three times the width of before, which lowers the trip
point at the fast corner and lengthens the ramp there, and the ramp
capacitor was reduced to 2.4 um by 2.4 um to keep the code 0 gap.

With the sizing of section 34, the shaper bench gives -1.9, -7.5 and -2.4 ps
at code 0 at tt, ss_cold and ff_hot (hand runs of benches/shaper.sp on the
cells of this change). The tone-free run at code 0 and 250 MHz reads the
worst line below 1 GHz at -61.3 dBm at tt, -58.9 dBm at ss_cold and
-63.6 dBm at ff_hot (-46.1 dBm before), and the worst line above at
-55.9, -56.2 and -59.3 dBm (-41.6 dBm before). The rejection at fs at code
0 at ff_hot at its own supply and temperature rose from 20.5 to 23.1 dB.
Other trials on the way are listed in the table below. Each row gives the
code 0 gap of the shaper bench at tt, ss_cold and ff_hot.

===========================================================  =====  =======  ======
Cells                                                        tt     ss_cold  ff_hot
===========================================================  =====  =======  ======
rppd reference (before)                                      -6.0   -4.0     -15.8
nMOS reference, 0.15 um by 0.13 um, MOS capacitors           -14.4  -11.6    -20.8
nMOS reference, 0.5 um by 16 um, MOS capacitors              -5.6   -23.7    -1.6
nMOS reference, 0.5 um by 0.4 um, MIM capacitors             -1.6   -0.8     -5.7
nMOS reference, 1.0 um by 1.2 um, sizing of section 34       -3.0   -3.7     -8.8
as above, load of 3.7 um, trip nMOS of 6 um, ramp of 2.4 um  -1.9   -7.5     -2.4
===========================================================  =====  =======  ======

34. Handover mismatch budget
----------------------------

make gap-budget (doc/gap_budget.rst) moved each device of the phase path
alone by one sigma of the kit's threshold, current factor, length and width
at tt and code 8, on the cells of commit 4b32a67. A gap carried 5.48 ps of
sigma against the 4 ps budget, 3.57 ps of it from the pulse shaper,
3.43 ps from the gate driver, 2.28 ps from the counter outputs and 0.56 ps
from the last stage, and the trim DAC moved all eight gaps together by
5.42 ps of sigma. The largest parts are listed in the table below.

=================  =============  =========  ==========================
Device             Size, um       Share, ps  Dominant draw
=================  =============  =========  ==========================
xdac.xdiode_s      1.6 by 0.25    4.26       threshold, all eight gaps
xdac.xmirror_r     1.0 by 1.0     2.82       threshold, all eight gaps
xdrive.xnor_nin    1.0 by 0.13    2.07       threshold
xshape.xinv_b2_n   1.2 by 0.13    1.63       threshold
xdrive.xinv1_p     8.0 by 0.13    1.61       length
xshape.xsrc_a      16 by 0.25     1.58       threshold
xshape.xnor_n2     1.0 by 0.13    1.55       threshold
xdivider.xmnb      1.0 by 0.13    1.40       threshold
xdrive.xnor_pin    4.0 by 0.13    1.32       length
xdivider.xmnq      1.0 by 0.13    1.22       threshold
=================  =============  =========  ==========================

The kit draws the length and width of a device once, whatever its width or
fingers, so a wider device lowers only the threshold and current-factor
parts. The devices whose threshold leads were enlarged: the driver's input
nMOS and the decode's ending nMOS to 2 um, the late inverter's nMOS to
2 um, the trailing inverter's nMOS to 4.8 um with a load capacitor of
3.7 um by 3.7 um, the starved source to 32 um by 0.5 um and the DAC diode
to 3.2 um by 0.5 um, which keeps their ratio. The rppd reference and its
mirror were removed (section 33). make gap-budget on the cells of commit
10d9e56 then gave 4.67 ps a gap (4.75 ps after a rising counter edge and
4.58 ps after a falling one) and 2.20 ps common to all eight gaps from the
DAC, so the budget is still missed. The largest parts are now the length
draws of the minimum-length pMOS (the driver's first inverter 1.61 ps, its
second 1.15 ps, the trip inverter 1.15 ps, the driver's NOR 1.14 ps), the
counter's output nMOS (1.23 and 1.11 ps) and the last stage's pMOS
(1.52 ps, of which 1.39 ps is a current-factor part read from a width step
at the noise floor of the runs).

make yield (doc/yield.rst) ran 50 fixed-seed samples at tt, code 0 and
250 MHz on the same cells. One gap has a sigma of 5.02 ps over the 400 gaps
and 4.97 ps about each sample's own mean, against the 4.67 ps of the budget
(at code 8, without the capacitors, the flip-flops and the coupling between
shapers that share a counter output) and the 4 ps of the plan. The gap
spread is 14.4 ps on average, and 2 of the 50 samples spread by more than
22 ps (28.6 ps at worst). The worst clock line below 1 GHz misses -57 dBm
in 15 of the 50 samples (-50.6 dBm at worst, at 8 fs), and the worst line
above 1 GHz misses -47 dBm in 2 (-46.0 dBm). Rejection at fs lies between
23.8 and 24.7 dB in every sample.

Two changes were tried and not kept. Doubling the nMOS of the counter's q
and qb output stages moved the q and qb edges apart, so the gaps after a
rising and a falling counter edge split by 7 to 10 ps instead of 2.5 ps.
A first inverter of the gate driver 1.5 times wider moved the code 0 gap
by -14 ps at tt and -23 ps at ss_cold, out of the tracking of section 33.

The DAC diode moves all eight gaps together, and in mismatch samples this
common shift moves the mean gap away from the point where the handover
charges cancel. A diode of four times the width with four times the leg
current (a fifteen-unit pMOS diode on the same reference) was tried to cut
its share by half. The larger diode voltage left the reference device too
little drain voltage, so the ramp current fell and the code 0 gap rose to
+20 ps at tt. Leg switches of 8 um did not help (+18.9 ps), and the change
was not kept. The diode was instead given twice the length and width of
before, with the starved sources, which keeps the ratio and the current.

35. Runs with one block's mismatch off
--------------------------------------

Section 27 compared the five samples with the mismatch of one block switched
off (mm_ok=0 on its devices). A hand run of mismatch sample 3 at code 0 with
mm_ok=0 on the trim DAC alone changed the eight gaps from 3.0, 6.1, 8.9, 1.8,
5.0, 6.3, -0.1 and 7.0 ps to 2.2, 10.0, 0.5, -6.3, -11.2, -6.4, -2.1 and
-7.9 ps, although the DAC can only move all eight gaps together. The devices
after the DAC in the netlist had therefore drawn other numbers, and such a
run is a redraw of the later blocks as well as the loss of one block's
mismatch. The shares of section 27 mixed both, and they named the NOR decode
first where the budget of section 34 names the driver's input nMOS. The block runs were not repeated after the change. The budget of
section 34, which moves one device at a time without mismatch, and the
50-sample yield run stand in their place.

36. Phase-path window read across the period ends
-------------------------------------------------

The model benches integrate one period of each switch's conductance from
the phase-path run. The reading dropped the part of a window that crossed
either end of the period, up to one 10 ps time step, so N·D read 0 to
0.0025 low depending on where the steps fell, and a shorter settle moved
single windows by 2 to 10 ps. The period ends are now interpolated (the
model's depths moved by at most 0.002 dB, N·D at 250 MHz at tt from 0.9085
to 0.9105). With that reading, make settle-check (doc/settle_check.rst)
held every figure of the two model benches within 0.1 dB and 0.5 ps with
20 ns of settle at 100 MHz and 16 ns at 250 MHz against the 40 ns of
section 24, each a whole number of periods so that the period read starts
at the same phase. On the resized cells of section 34 the same check
missed at ss_cold, code 8 and 250 MHz, where one window's start moved by
0.534 ps and its width by 0.574 ps, so the 250 MHz runs now settle for
20 ns.

37. Planted fault that no longer applied
----------------------------------------

The CI run of a762f83 ended SIGNOFF FAIL because the patch of the
bypass-gate fault carried the old line of the driver's input nMOS as its
context, and section 34 had widened that device, so the patch was rejected
and the fault simulated nothing. The patch was drawn again on the resized
cell with the same slip (the bypass gate as a NAND2), and the CI run of
7e4d498 caught it on function_typical.

38. Topology of the differential version
----------------------------------------

The plan (Dantrap architecture, section 7.4) checked three switch structures
for the differential version with ideal 5 ohm switches. make topology
repeated that check on the kit's transistors from the schematics, at tt,
fs = 100 MHz and code 8, and wrote the record *Topology of the differential
version*. Each structure is driven by the phase path of the differential
notch cell (clock buffer, divider, trim DAC, pulse shapers and differential
gate drivers) and sits in the differential fixture, with anti-phase 50 ohm
sources behind 1 nF, each output AC-coupled into 50 ohm and the bias of
every port from the differential bias cell. The runs settle for 60 ns, and
S21 at 3 fs comes from a pair of runs of its own, because a tone there lands
on the images of the fs tone.

The two single-ended sets are two instances of the single-ended core (100 um
switches, 7 pF paths), the one on in_n with its gates four phases later. The
one set is a study core of sixteen switches, each with the switch and last
stage of the single-ended core. Capacitor k (7 pF) is switched to in_p in
phase k and to in_n in phase k+4, and the output plates of capacitors 0 to 3
are tied to out_p and those of 4 to 7 to out_n, with no output switches. In
both study cores each gate-driver output drives two single-ended last
stages, and neither carries the wiring estimates of the product core. The
input and output sets are the product core, with 32 switches of 88 um and
16.3 pF capacitors (section 39).

The runs and the plan give the differential S21 below, in dB referred to a
thru. The image is the larger of those of the 1.5 fs tone at 0.5 fs and
2.5 fs, referred to a thru in the same way. The plan's -7.8 dB for the one
set, beside its 17.4 dB of loss, shows that its images were read so too.

=====================  ======  =====  ======  =====  =====  =========
Structure              Source  fs     1.5 fs  2 fs   3 fs   Image
=====================  ======  =====  ======  =====  =====  =========
Two single-ended sets  Runs    -27.2  -2.4    -15.7  -9.6   -55.5
Two single-ended sets  Plan    -26.9  -2.1    -15.4  -9.2   below -79
One set                Runs    -42.5  -17.8   -49.8  -52.8  -8.1
One set                Plan    -77.6  -17.4   -77.4  -70.4  -7.8
Input and output sets  Runs    -28.0  -2.6    -2.2   -10.4  -55.4
Input and output sets  Plan    -27.0  -1.9    -1.25  -9.3   below -78
=====================  ======  =====  ======  =====  =====  =========

The product therefore has 32 switches, and the specification's sixteen
switches are read as sixteen on each side of the capacitors, which is the
structure of the reference paper (Tunable N-Path Notch Filters for Blocker
Suppression: Modeling and Verification, sections II and V). Two single-ended
sets keep the single-ended notch at 2 fs. One set of sixteen ties each
output plate to one line, so in one of its two phases every capacitor
couples the other input line to that output. That set passes only -17.8 dB
at 1.5 fs and turns the rest into images 9.6 dB above the passband tone at
its output. Only the output set, which switches each capacitor's output
plate with its input plate, removes the notch at 2 fs.

The two single-ended sets agree with the plan within 0.4 dB on every S21
figure. The runs disagree with it in three places. The one set's zeros at
fs, 2 fs and 3 fs are 18 to 35 dB shallower than with ideal switches,
although its passband and images agree within 0.4 dB. The product loses
0.7 dB more at 1.5 fs and 1.0 dB more at 2 fs, and notches 1.0 dB deeper at
fs and 1.1 dB deeper at 3 fs. Its switches are 88 um, about 10 ohm at tt,
against the 5 ohm of the check, and the differential loop holds four of
them. At tt and code 8 its loss at 1.5 fs (2.6 dB) keeps 0.9 dB to the
3.5 dB row and its loss at 2 fs (2.2 dB) keeps 1.3 dB.

The images of the two single-ended sets and of the product lie near -55 dB,
not below -78 dB. The runs' handover gaps split four against four (8.1 to
9.9 ps out of phases 0 to 3 against 5.7 to 6.7 ps out of phases 4 to 7 in
the two single-ended sets, 8.9 to 11.2 ps against 7.1 to 8.2 ps in the
product), which section 40 traces to the shared phase path. That pattern repeats once a period and so moves a tone by fs, and
the check's ideal switches had none. Section 30 also found the 0.5 fs image
of a 60 ns run 2.4 dB from a longer window at ss_cold, and no longer run was
made here, so the images may move by a few dB with a longer settle.

39. Switch and driver sizes of the differential version
-------------------------------------------------------

The first cut of core_diff took 64 um switches, a last stage of 216 and
72 um and a stage before it of 56 and 28 um, with 14 pF capacitors. Its
notch deck at code 8 read 29.2 dB of rejection at tt and 250 MHz, but S11
at 1.5 fs of -9.57 dB and 5.82 mW of supply power, and at ss_cold 3.84 dB
of loss, -8.36 dB of S11 and 3.96 dB of loss at 2 fs. The differential
loop of 200 ohm holds four switches in series where the single-ended loop
of 100 ohm holds one, so the switch's share of loss and S11 doubles, while
the gate load of a phase is four switches (finding D2).

The switch, the last stage and the stage before were then run together at
code 0, where the trim keeps every part, at tt (power, loss, S11) and at
ss_cold (loss, S11), with fs = 250 MHz. Each trial was a hand run of the
notch deck on a copy of the cells. The figures are listed in the table
below.

=====  ======  ==========  ===========  ====  =========  =============  =============
Trial  Switch  Last stage  Stage        C     Power, tt  Loss / S11,    Loss / S11,
       (um)    p / n (um)  before (um)  (pF)  (mW)       tt (dB)        ss_cold (dB)
=====  ======  ==========  ===========  ====  =========  =============  =============
s1     64      216 / 72    56 / 28      14.0  5.84       2.54 / -9.92   3.32 / -9.05
s2     88      216 / 72    56 / 28      14.0  6.15       2.06 / -10.13  2.68 / -9.72
s3     88      288 / 96    72 / 36      14.0  6.82       2.04 / -10.15  2.63 / -9.78
s4     88      180 / 60    48 / 24      14.0  5.81       2.09 / -10.11  2.72 / -9.68
s5     80      192 / 64    56 / 28      14.0  5.88       2.20 / -10.11  2.87 / -9.54
s6     88      180 / 60    48 / 24      16.3  5.81       2.02 / -10.66  2.67 / -10.04
=====  ======  ==========  ===========  ====  =========  =============  =============

The wider switch buys 0.5 to 0.6 dB of loss and 0.6 dB of S11 at ss_cold,
while a stronger last stage (s3 against s2) buys almost nothing and costs
0.7 mW, so the power goes into the switch and the last stage is kept at a
fanout of about 1.5. Trial s4 meets the power row with 0.19 mW to spare
but leaves S11 0.32 dB short at ss_cold and 0.16 dB short at ff_hot
(-9.84 dB). S11 at 1.5 fs then follows the reactance of the fs tank, so
the capacitors were enlarged from 12 to 14 units of cap_cmim (16.3 pF at
cap_typ, trial s6). The larger capacitor narrows the notch: with 14 pF the
rejection at fs + 6 MHz read 13.22 dB at ss_cold and 250 MHz, and with
16.3 pF the sign-off run reads 12.08 dB at ss_cold and 100 MHz. Trial s6
is the cell as signed off, and S11 at ss_cold (-10.04 dB) and the
rejection at fs + 6 MHz at ss_cold (12.08 dB) both sit within 0.1 dB of
their limits.

The driver bench of the same cells reads a gate edge of 54.6 ps at
ss_cold, over the 50 ps that the single-ended row holds (finding R3). The
edge was run in the driver bench at ss_cold, with the driver power of one
phase at tt, for the variants in the table below. Every trial keeps the
88 um switch and 16.3 pF.

=======  ==========  ============  =====================  ==================
Trial    Last stage  Stage before  Edge, ss_cold (ps)     Driver power of a
         p / n (um)  p / n (um)                           phase, tt (uW)
=======  ==========  ============  =====================  ==================
s6       180 / 60    48 / 24       54.6                   485.8
v1       198 / 66    48 / 24       53.6                   505.9
v2       180 / 60    64 / 32       50.4                   506.1
v3       198 / 66    56 / 28       51.1                   516.4
v4       216 / 72    48 / 24       53.4                   526.2
v5       162 / 54    64 / 32       52.5                   485.9
v6 [1]_  180 / 60    64 / 32       50.1                   512.2
v7       162 / 54    72 / 36       51.6                   496.4
v8       150 / 50    64 / 32       54.1                   472.2
=======  ==========  ============  =====================  ==================

.. [1] with the first inverter at 20 and 10 um in place of 16 and 8 um

The edge is set by the last stage's input edge more than by its size, and
every trial that reaches about 50 ps adds 20 uW or more a phase, which
takes the supply power at tt to 5.98 mW (v2, whole circuit) or over 6 mW.
v5 keeps the power and gains 2 ps of edge, but its whole circuit read S11
at ss_cold of -10.00 dB and 5.86 mW at tt, worse on both than s6. The
gate edge row therefore stands pending at 54.6 ps: within the power row no
trial reaches 50 ps, and the duty the row guards is held by the edge_duty
rows, whose N·D reads 1.10 at ss_cold.

40. Gaps split four against four in both macros
-----------------------------------------------

The topology runs of section 38 showed the handover gaps of the
differential version at code 8 split four against four, about 12.4 ps
out of phases 0 to 3 against 9.8 ps out of phases 4 to 7 at tt. In the
differential top the force-high pin of drivers 0 to 3 is tied to the
bypass line and that of drivers 4 to 7 to vss, and the reverse for the
force-low pin, so the wiring was suspected. A local inverter on each
force pin, so that every force gate sees its static inputs from the same
small driver, was tried in a hand run of the notch deck at tt and code 8.
The gaps moved by at most 0.2 ps (10.6, 12.9, 12.6, 12.3, 9.9, 10.0, 9.7
and 9.0 ps before, 10.4, 12.7, 12.4, 12.1, 9.8, 9.9, 9.7 and 8.9 ps after).
The single-ended notch deck at tt and code 8 shows the same pattern
(24.40, 24.44, 24.25, 23.87, 21.58, 21.54, 21.47 and 22.43 ps), so the
split comes from the shared phase path, where four handovers start on
the counter's Q outputs and four on Q-bar (finding R15). It is about
2.9 ps in both macros, within the 4 ps that R15 allows. The inverters
were not kept.

41. Code 0 deeper in overlap with the differential driver
---------------------------------------------------------

The differential driver carries four switch gates and a longer gate line,
and its force gate has the pass nMOS in series with the input nMOS. Its
fall delay exceeds its rise delay by 55 ps at tt, 89 ps at ss_cold and
29 ps at ff_hot (driver bench), against 43 ps for the single-ended
driver at tt, so every pulse is wider at the switch gate. At code 0 the
gaps at the 50 % points read about -17 ps at tt and -30 ps at ss_cold,
against -1.9 and -7.5 ps in the single-ended macro. The switches still do
not conduct together, because at ss_cold they conduct only over the top
third of the gate swing, and the trim keeps code 0 with 26 to 28 dB of
rejection. The shared DAC was not moved, because it serves both macros
and the single-ended code 0 gap is tuned to its handover charges (section
33). A DAC centred for each macro belongs to the trim's next revision.

42. The trim on the model in mismatch samples
---------------------------------------------

The plan's largest lever on the cost of two macros is a trim whose search
and guard run on the real-number model with each mismatch sample's own
block parameters, with transistors only at the kept code (Dantrap
architecture, section 7.5). The kit draws the mismatch of each device
from agauss() in its model card, in the order in which ngspice expands
the netlist, so a device's draw depends on every device before it
(section 35 met this as a redraw of every later block). A block deck of
the phase path alone therefore holds other draws than the sample's whole
circuit, and its windows are not that sample's. A block deck that
expands the whole notch cell in the same order would keep the draws, but
it is then a whole-circuit run, and the windows of every code stepped at
the trim, hot and cold conditions cost a run each. The differential
version would also need a differential model and its own agreement rows,
two whole-circuit pairs a corner. The lever was not taken, and both
trims run on the transistors at every corner and in every sample.

43. Sign-off cost with two macros
---------------------------------

The CI run of 13e1912 on a fresh clone signed off both macros side by
side on 8 cores and took 61.0 minutes of wall time and 444.7 CPU minutes
(user and system), against the budget of 45 minutes and 250 CPU minutes.
The single-ended configuration took 236.7 CPU minutes, as in the run of
7e4d498 (245.8), and the differential one 205.1. With sixteen simulations
sharing eight cores, each bench point ran at about 0.55 of a core, so the
tt notch pair, whose point took 293 s of wall time, is estimated at about
164 CPU seconds (single-ended) and 186 CPU seconds (differential, 342 s).

Running the configurations side by side is the first recorded attempt on
the wall time: one after the other, the two trim points at tt alone
(about 26 and 31 CPU minutes, each a chain of eleven whole-circuit pairs)
and the rest of each configuration would have taken about 75 minutes.
The CPU time is the number of whole-circuit runs: each trim point and each
mismatch sample runs the trim's search, the guard's hot and cold runs at
both fs, and the kept code's judging runs, and the trim and mixing benches
of both macros hold 79 % of the CPU. The trim on the model in mismatch
samples, the plan's lever for this, does not keep a sample's mismatch
(section 42). A shorter settle of the differential runs was the second recorded
attempt. The notch deck of the signed-off cells at code 0 and 250 MHz was
run by hand with 40, 60 and 120 ns of settle, side by side, one thread
each. The figures are listed in the table below.

=======  ======  ========  ==============  =========  ========  ==============
Corner   Settle  CPU (s)   Rejection (dB)  Loss (dB)  S11 (dB)  Loss, 2 fs (dB)
=======  ======  ========  ==============  =========  ========  ==============
ss_cold  40 ns   99.4      25.57           2.670      -10.045   2.775
ss_cold  60 ns   132.6     27.38           2.671      -10.045   2.775
ss_cold  120 ns  245.6     27.66           2.670      -10.045   2.775
tt       40 ns   111.9     25.55           2.024      -10.661   2.061
tt       60 ns   151.5     26.38           2.025      -10.661   2.061
tt       120 ns  281.7     26.46           2.025      -10.661   2.061
=======  ======  ========  ==============  =========  ========  ==============

40 ns would save a quarter of the CPU but reads rejection 1.8 dB low at
ss_cold, so it was not taken. Loss, S11 and loss at 2 fs have settled
within 0.001 dB by 40 ns. The larger capacitors of the differential
version settle more slowly than the single-ended ones, and even the
signed-off 60 ns reads rejection at ss_cold 0.28 dB below the 120 ns run
(0.08 dB at tt), which the 0.1 dB rule of section 9 does not allow. The
error lies on the side of less rejection, so the rejection rows are
conservative by that much, but no settle was changed in this run. The
budget stands pending as ci_time, and a machine with two cores would need
about 225 minutes for this run, past CI's limit.

44. A held-open gate counted as stuck after ready
-------------------------------------------------

The first sign-off run of the differential configuration read one bypass
error at ss_cold (and at ff_hot in the run before the fix) although every
gate followed its pattern. The start-up reading required every gate to
leave its bypass level within one period of ready. A gate held open in
bypass first closes in its own slot, which comes up to a period after the
held-closed gates open, and these open about 0.8 ns after ready at
ss_cold, so gate 5 first rose at 71.38 ns against a bound of 70.92 ns.
Such a gate is now counted from the first held-closed gate that opens
(67.69 ns there), and the held-closed gates keep the bound of one period
after ready, so the single-ended reading is unchanged. Tests place a
held-open gate just inside and just outside the new bound.

45. Third attempt on the sign-off cost
--------------------------------------

The third recorded attempt looked for a cheaper run of the same deck. The
single-ended notch deck as signoff sim writes it (drawn core extracted,
default code, tt, 250 MHz) was run by hand, one thread each, with the
machine otherwise idle. The statistics of ngspice (rusage) put 65 of the
72 CPU seconds of one transient in device evaluation: about 400 instances
of the kit's compact models, 9 600 time points and 36 000 Newton
iterations, against 5 s of factoring and solving. The cost therefore
follows time points and iterations, not the matrix.

The largest time step was run at 5, 10, 20 and 40 ps side by side, and
took 204.3, 147.0, 163.0 and 162.2 CPU seconds for the pair. Above 10 ps
the rejected time points rise from 550 to about 2 500 a transient, so
10 ps stays. The tolerances were then run side by side, six decks at once,
with the figures listed in the table below.

==============================  =======  ==============  =========  ========  ==============  =================
Options                         CPU (s)  Rejection (dB)  Loss (dB)  S11 (dB)  Images (dBc)    Largest gap shift
==============================  =======  ==============  =========  ========  ==============  =================
gear, reltol 1e-3 (signed off)  116.9    25.741          1.602      -12.439   -54.58, -56.24  0
gear, reltol 1e-3, trtol 10     112.8    25.723          1.598      -12.445   -54.65, -55.52  0.4 ps
gear, reltol 2e-3               108.1    25.723          1.598      -12.443   -54.26, -55.53  0.5 ps
trap, reltol 1e-3               108.1    25.725          1.595      -12.462   -57.30, -57.65  0.3 ps
gear, reltol 2e-3, trtol 10     105.7    25.721          1.599      -12.439   -54.40, -55.71  0.5 ps
trap, reltol 2e-3, trtol 10     102.1    25.718          1.594      -12.464   -57.02, -57.81  0.5 ps
==============================  =======  ==============  =========  ========  ==============  =================

The signed-off deck took 147.0 s in the first batch and 116.9 s in the
second, so only decks of one batch compare. Each option saves 4 to 8 %
and all three together 12.7 %, while the 2.5 fs image moves by 0.5 to
1.6 dB and, with trap, the 0.5 fs image by 2.7 dB, outside the 0.1 dB
that a shorter run must keep (section 28). No option was taken.

Runs of 160 ns at code 8 were read with the window sliding by 10 ns
(section 30). With 60 ns of settle the rejection at fs reads 0.02 dB (tt,
250 MHz), 0.08 dB (ss_cold, 250 MHz), 0.09 dB (ss_cold, 100 MHz) and
0.01 dB (ff_hot, 250 MHz) below the settled value, and with 50 ns 0.07,
0.28, 0.33 and 0.03 dB below. The settle of the single-ended runs stays
at 60 ns.

No setting of the run comes near the 44 % that the budget needs. The cost
is the number of whole-circuit runs: 132 transients a macro in the trim
and mixing benches, of which the guard's hot and cold runs in the five
mismatch samples are 40. The levers left are structural, a guard in the
samples that reads drift without four whole-circuit pairs and a settle
that starts near the steady state, and neither is built. The budget
stands pending as ci_time with three recorded attempts. A machine with
two cores would need about 225 minutes for this run, past CI's limit of
120 minutes.

46. A trim by the port's 8 fs line without a flat gap
-----------------------------------------------------

Architecture section 7.6 asks the trim to read the 8 fs line at the
antenna port with no tone at 27 C and 1.2 V, and to keep the least-line
code among those that meet rejection, loss and S11. That trim was built
with leakage rows at 1.08 V, 125 C and 1.32 V, -40 C, a gate driver with
shorter length draws (make gap-budget 4.24 ps a gap against 4.67 ps, about
4.45 ps once a noisy current-factor reading of the last stage is set
aside) and a centred DAC on an rsil string. All of it is kept on the
branches port-trim (the trim, the range rows and the driver on this DAC)
and centred-dac (with the centred DAC), and not on the main line, because
the trim and the DAC each move a met row past its limit, and the driver
has been run in the whole circuit only together with the trim.

In a .ci/run of commit 027ac0e on port-trim (both configurations side by
side, stopped after the trim benches had ended, so it gave no verdict) the
trim with this DAC kept code 0 at tt, at ss_cold and in every sample, but
code 3 at ff_hot, whose least line at 1.2 V and 27 C lies
there. At ff_hot's own 1.32 V and 125 C the worst lines at 250 MHz then
read -48.4 dBm below 1 GHz and -43.8 dBm above, against -63.6 and
-59.3 dBm at code 0 (section 33). On centred-dac a hand run of the trim
bench kept code 7 at ss_cold and read -46.7 and -43.4 dBm at 1.08 V and
-40 C, against -58.9 and -56.2 dBm. At tt the centred DAC kept code 8 with
its 8 fs line at -70.7 dBm at 1.2 V and 27 C, against -61.3 dBm at code 0.

The cause is the drift of the gap over supply and temperature. A code
picked at 27 C and 1.2 V moves at the corner's own conditions, and the
shaper bench puts every process 7 to 14 ps low at 1.08 V and -40 C against
the 3 ps of the drift budget. At tt about 10.7 ps of that comes from the
counter's q to qb skew and the driver's rise less fall, outside the
shaper. The range rows of port-trim read the worst line at 250 MHz at
-50.2 dBm (tt), -43.2 dBm (ss_cold) and -49.8 dBm (ff_hot) below 1 GHz,
all at 1.08 V and 125 C. The main line keeps code 0, which was set where
each corner's own conditions put it near the least line, until the drift
is designed out and the trim can take its place.
