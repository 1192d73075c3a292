..
   design_review.rst  Review findings and the runs that cover them

================================
Dantrap design review findings
================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a case that fails, with its
severity, the fix taken into the design and the test or run that covers it.
A status of *covered* means the named run exists and passes in sign-off,
*open* means the covering part is not built yet or the run misses its figure
(the reason stands in the pending list).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - A trim that keeps the highest rejection within a loss bound lands on the
       widest gap, where S11 at 375 MHz is -9.7 to -10.3 dB.
     - The trim steps up from the smallest gap and keeps the first code with
       at least 21 dB at both fs.
     - trim bench log (every code stepped, its loss and S11, the kept code);
       rows loss_fs100, loss_fs250, s11_fs250
     - covered
   * - R2
     - high
     - Trimming again at each corner's own supply and temperature hides the
       drift of the gap, and a code picked for one fs can fail the other.
     - One code for both fs, picked at 27 C and 1.2 V on the corner's process,
       judged at the corner's own supply and temperature.
     - trim bench log (trim and judging conditions printed apart); every
       after-trim row
     - covered
   * - R3
     - high
     - Gate-edge conduction loss was left out of the duty budget, so at
       ss_cold N·D falls to about 0.76.
     - Time lost per pulse (gap plus edge) budgeted at about 60 ps, gate edge
       at most 50 ps at ss_cold.
     - driver bench rows gate_edge, edge_duty_fs250 and edge_duty_fs100
       at every corner
     - covered
   * - R4
     - high
     - A Johnson counter started from its operating point can run the illegal
       loop, where 1010 turns three phases on at once.
     - Self-correcting feedback, reset for eight master cycles in every bench,
       and every whole-circuit run voided unless the phases are one-hot in
       order.
     - divider bench rows divider_recovery and divider_sequence from each
       illegal state; phase check in every whole-circuit run
     - covered
   * - R5
     - medium
     - ctrl clocked by a clock that its own reset stops, so the counter never
       releases or the 16-cycle wait is skipped.
     - Combinational divider reset from rst_n and enable, ctrl clocked by Q3.
     - logic bench (enable pulses shorter and longer than the wait, reset
       in mid-run), rows logic_bench and logic_reset; start-up bench rows
       startup_ready, startup_bypass, startup_order; release timed by the
       flow's recovery checks, rows flow_setup_slack and flow_hold_slack
     - covered
   * - R6
     - medium
     - Sizing the switch for the blocker widens it for nothing and costs S11.
     - Switch of about 100 um, at most 1.0 pF on rf_in; the blocker row is a
       check.
     - driver bench rows switch_resistance and rf_in_capacitance; rows
       blocker_fs100, blocker_fs250, s11_fs250
     - covered
   * - R7
     - medium
     - The budget used 6 ohm switches and no parasitics; with the real ones
       loss at 100 MHz reaches 3.2 to 3.6 dB at ff_hot.
     - Budget redone per corner with both capacitor corners.
     - crossings run outside CI by ``make crossings``, recorded with their
       results in the project's crossings record (every row met at ff with
       1.08 V and 125 C, at ss with bcs passives and at ff with wcs
       passives)
     - covered
   * - R8
     - medium
     - The CPU budget was understated and loses the 30-minute aim.
     - The trim is a search, the offset tone and blocker run at the kept code
       only, the images come from the trim's own runs, and each command bench
       pools its share of the cores.
     - CPU and wall time of each bench from the CI run (section 3); the
       run takes 43 minutes and still misses the 30-minute aim
     - open
   * - R9
     - medium
     - A binary current DAC crowds codes 8 to 15 into a few ps and makes the
       first step large.
     - Gap monotonic in code with steps of at most 15 ps over the usable
       range (code 0 up to the first code with a gap of 40 ps), at every
       corner.
     - shaper bench rows shaper_overlap, shaper_range, shaper_step and
       shaper_monotonic, with the real clock buffer and divider driving
       the shapers
     - covered
   * - R10
     - medium
     - A model with one lumped parasitic capacitance misses 1.4 dB of depth.
     - The model carries capacitance on rf_in, each top plate and rf_out.
     - row model_agreement at every corner (0.37 to 1.31 dB in the CI run
       of 301f809); the model's tank test
     - covered
   * - R11
     - medium
     - A filter whose switches never close shows about 40 dB at fs.
     - Every whole-circuit run is voided when the loss at 1.5 fs exceeds
       6 dB.
     - planted gate_driver fault, which fails function_typical; with every
       gate held low the run is voided by the phase check before the
       passband check, which the measurement tests cover
     - covered
   * - R12
     - medium
     - The area budget left out spacing, dummies and top-plate wiring.
     - Core budgeted at about 0.08 mm2, top-plate wiring in the signal budget.
     - extracted core in the whole circuit; core area 0.0895 mm2 from
       signoff/core.toml, about 12 % over the budget, and top-plate
       wiring of 102 to 126 fF on each path from its extraction
     - covered
   * - R13
     - high
     - Each gap was the difference of two starved ramps of about 1 ns from
       mirrors of their own, so the eight gaps spread from 18 to 63 ps at tt
       and mismatch sample 3 overlapped at every handover (13.2 dB).
     - Both edges from counter edges, only the leading edge starved and
       short, one bias (nbias) shared by all eight shapers, sources sized
       for about 1 % current match.
     - notch bench rows gap_spread (every corner) and gap_spread_mismatch
       (five samples); function_mismatch. In the CI run of 301f809 sample 3
       spread by 25.2 ps against 22 ps, while rejection there held 25.1 dB.
     - open
   * - R14
     - high
     - A short 1/I delay cannot span 120 ps in steps of 15 ps at every
       corner.
     - Range from slight overlap to at least 40 ps with the zero-gap point
       inside, steps judged over that usable range.
     - shaper bench rows shaper_overlap, shaper_range, shaper_step,
       shaper_monotonic; trim log at every corner and sample
     - covered
   * - R15
     - medium
     - Four handovers start on q and four on qb, so a rise-plus-fall
       difference between the two splits the gaps four against four.
     - Both counter outputs taken from the flip-flop's own output through
       one inverter delay each, with a cross-coupled pair across them.
     - notch bench rows gap_spread and gap_spread_mismatch
     - covered
   * - R16
     - medium
     - A sigma of 4 ps a gap and a 10 ps bound on the spread of eight gaps
       disagree once mismatch is added.
     - 10 ps without mismatch and 22 ps in each mismatch sample.
     - notch bench rows gap_spread and gap_spread_mismatch. The samples of
       the CI run of 301f809 point to a sigma of 5 to 7 ps a gap, and
       sample 3 misses 22 ps (Design failures, section 27).
     - open

2. Second review
================

A second reading of the plan raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 14 6

   * - Case
     - Failing case
     - Fix or reason for none
     - Covered by
     - Status
   * - S1
     - The trim keeps the code nearest to overlap, with less guard than the
       gap's drift from 27 C, 1.2 V to 1.32 V, 125 C.
     - The first code with 21 dB at both fs is judged at 1.32 V, 125 C and
       1.08 V, -40 C. While its rejection at fs there is under 19 dB, one
       code wider is taken if that code meets the target, loss and S11 at
       1.2 V, 27 C, at most three codes past the first. In the CI run of
       commit 31bd310 every part keeps code 0, which holds 21.8 dB at
       250 MHz at 1.32 V, 125 C on tt, so no code is added.
     - trim bench log (guard steps); rows guard_hot_* and guard_cold_* at tt
     - covered
   * - S2
     - Clock feedthrough falls in the bin of the fs tone and can add to or
       cancel the residue being measured.
     - Every rejection at fs, and the offset tone, is run at 0 and
       180 degrees and half the difference of the outputs is taken.
     - measurement tests (feedthrough case); every whole-circuit run
     - covered
   * - S3
     - No listed bench runs ctrl with the transistor circuit, so a wrong
       bypass polarity would pass every row.
     - A start-up bench runs the whole circuit with ctrl as kit
       standard-cell transistors from reset to ready, at every corner. A
       copy of ctrl with bypass inverted gave 139 bypass errors and an order
       error at tt.
     - start-up bench; rows startup_ready, startup_bypass, startup_order
     - covered

3. Review of the work after the specification
=============================================

The plan for clock leakage at the antenna port, the cost of sign-off,
noise, more drawn blocks and the differential version was read by one
reviewer who had the specification, the plan, the earlier findings and
the reference paper. Each finding is listed in the table below with the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - Leakage read from the tone runs keeps the tones' even-order products,
       so lines at 2 fs and 3 fs may be distortion.
     - Leakage from a run with no tone at the kept code, voided by the
       one-hot check of the gates, and never shared with a tone run.
     - leakage rows of the trim bench (every corner) and the mixing bench
       (every sample); leakage reading tests with planted lines of known
       level, a tone left at the source, and gates out of order
     - covered
   * - L2
     - high
     - The -57/-47 dBm step at 1 GHz applied at fs = 100 and 250 MHz only
       passes a 4 fs line that fails a little below 250 MHz, and the
       reading stopped at 16 fs.
     - Every line with k up to 9 held to -57 dBm at both fs, the others to
       -47 dBm, read up to 6 GHz and logged with its limit and margin.
     - rows leakage_low_* and leakage_high_* for each fs; tests of the
       band edge (k = 9 and 10 at both fs) and of the worst pick in both
       orders
     - covered
   * - L3
     - high
     - A shortening checked only at tt can move what binds elsewhere, and
       a tolerance error of 0.1 % of rf_in's bias is near the leakage lines.
     - Each shortening shown at every corner and sample by a recorded make
       target; the leakage runs at a tenth of the reltol.
     - make leakage-tolerance (Design failures, section 31), run again
       on the core with its fingers joined: the lines within 16 dB of
       their limits agree within 0.91 dB at reltol 1e-4, but lines further
       below differ by up to 10.8 dB, so not every line holds 1 dB; no run
       was shortened, because the looser tolerances and the shorter
       settles that were tried moved figures by more than allowed
       (sections 28 and 30)
     - open
   * - L4
     - medium
     - A .noise of one conducting path reads below the loss and the same at
       every code.
     - Equation (12) with the block-simulated R_SW and N·D at the kept
       code, .noise only for the switch and rppd noise, and a
       transmitter-on estimate from the phase path's jitter.
     - datasheet, section 7; the trim on the model prints the estimate at
       every corner; make noise
     - covered
   * - L5
     - medium
     - Pulse shapers, trim DAC and gate drivers drawn as separate leaves
       give eight copies of one extraction and leave the phase-line loads
       out.
     - The phase path drawn as one leaf cell with one layout key.
     - not built yet: the phase path stays a schematic with its estimated
       wire loads
     - open

4. Simulation cost
==================

One run of .ci/run on a fresh clone of commit 23f9ec5, on 8 cores with
nothing else running, took 67.1 minutes of wall time, 65.8 of them and
428 CPU minutes in the sign-off of signoff/dantrap.toml (the spec stage
56 minutes, the three planted faults 9.4). Against the run of 8ef0107
(425 CPU minutes) it adds the tone-free leakage runs at every corner and
sample, and removes the trim bench's default-code runs and two corners of
the neighbour-gate fault. Each bench point now runs one simulation at a
time, so no more simulations run than cores. The 45-minute and
250-CPU-minute budget is missed, and the figures below are those of the
earlier run of 301f809.

One run of .ci/run on a fresh clone of commit 301f809, on 8 cores, took
79.7 minutes of wall time and 476 minutes of CPU, against the 30-minute
aim of finding R8. Other simulations shared the machine for its last
27 minutes, while the planted faults ran. At 476 CPU minutes on 8 cores
no run can finish under 60 minutes, so the aim is out of reach with the
testbenches that the specification asks for. The trim searches set the
length of the run. The wall time of each bench point, from its first to
its last file, is listed in the table below. All points of all benches
run side by side, so these times overlap, and more simulations ran than
there are cores.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 12

   * - Bench
     - Corner or sample
     - Wall time, min
     - Simulations
   * - trim
     - tt, ss_cold, ff_hot
     - 43.3, 42.8, 46.7
     - 12 each
   * - mixing
     - samples 1 to 5
     - 23.6, 24.8, 24.0, 23.1, 20.6
     - 6 each
   * - linearity
     - tt
     - 27.4
     - 1
   * - model
     - tt, ss_cold, ff_hot
     - 17.9, 17.3, 19.6
     - 2 whole circuit, 8 phase path, 3 core (at tt)
   * - notch
     - each of tt, ss_cold, ff_hot and samples 1 to 5
     - 3.8 to 5.4
     - 1
   * - shaper
     - each corner
     - 6.4 to 8.5
     - 1
   * - startup
     - each corner
     - 3.4 to 4.1
     - 1
   * - divider, driver
     - each corner
     - 1.2 to 2.5
     - 1
   * - flow, logic
     - once
     - 1.5, under 0.1
     - 1
   * - planted faults (notch, model at every corner, logic)
     - as their rows
     - 25.5 in all
     - as their benches
   * - core configuration (DRC, LVS, extraction, core bench, layout fault)
     - tt, ss_cold, ff_hot
     - under 1
     - 1

Each simulation of the whole circuit holds the fs tone at 0 and at
180 degrees, so it is two transient runs of 68 ns (fs = 250 MHz) or 80 ns
(fs = 100 MHz). Every part in this run keeps code 0, so a trim search is
two simulations, and the guard at the hot and cold conditions adds four.
The rest of each trim bench is the judging at the corner's own conditions
(offset tone, blocker and default code). Two ways of shortening each
simulation, a shorter settle and a longer largest time step, were tried
and saved nothing usable (Design failures, section 20).
