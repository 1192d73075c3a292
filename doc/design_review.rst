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
       below differ by up to 10.8 dB, so not every line holds 1 dB; the
       whole-circuit runs were not shortened, because the looser
       tolerances and the shorter settles that were tried moved figures by
       more than allowed (sections 28 and 30); the phase-path runs of the
       model benches were shortened and are held by make settle-check at
       every corner (section 36)
     - open
   * - L4
     - medium
     - A .noise of one conducting path reads below the loss and the same at
       every code.
     - Equation (12) with the block-simulated R_SW and N·D at the kept
       code, .noise only for the switch and rppd noise, and a
       transmitter-on estimate from the phase path's jitter.
     - datasheet, section 7; the trim on the model prints the estimate at
       every corner; make noise gives the phase-path jitter, but its
       transmitter-on estimate is not given for the resized cells, whose
       driver testbench pulse has N·D above 1
     - open
   * - L5
     - medium
     - Pulse shapers, trim DAC and gate drivers drawn as separate leaves
       give eight copies of one extraction and leave the phase-line loads
       out.
     - The phase path drawn as one leaf cell with one layout key.
     - not built yet: the phase path stays a schematic with its estimated
       wire loads
     - open

4. Review of the phase-path change
==================================

The change of Design failures, sections 33 and 34 (the trim DAC's reference
an nMOS held on by vdd in place of the rppd reference, and the resized
shaper, driver and DAC devices of commit 10d9e56) was read by one reviewer
who had the specification, the plan and that change. The reviewer ran the
shaper bench and the tone-free leakage deck by hand at code 0 and 250 MHz
on those cells, with the extracted core, at supply and temperature points
that the sign-off corners leave out. Each finding is listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - high
     - At ff, 1.32 V and -40 C the reference carries 186.5 uA, 1.8 times
       tt, so the mean gap is -9.3 ps and the 8 fs line -53.1 dBm against
       -57 dBm (-68.4 dBm with the rppd reference).
     - None yet. An rppd current, which rises with temperature, added to
       the nMOS current, which falls, would flatten the reference.
     - hand runs of the reviewer; pending row leakage_range
     - open
   * - P2
     - high
     - At 1.08 V and 125 C the code 0 gap is +12.9 ps (ss) and +4.0 ps
       (tt), so no code overlaps there, and the 8 fs line reads -45.1 and
       -50.2 dBm (ss was -44.8 dBm with the rppd reference as well).
     - As P1, with the code 0 gap within about 3 ps of the -5 ps point
       from -40 to 125 C at 1.08 V.
     - hand runs of the reviewer; pending row leakage_range
     - open
   * - P3
     - medium
     - The DAC diode (3.2 by 0.5 um) moves the ramp current by 2.6 % a
       sigma at tt, and one sigma raises the 8 fs line from -61.3 to
       -57.8 dBm, because every part keeps code 0 and the trim does not
       remove a common shift.
     - None yet. A diode and sources of four times the area at the same
       ratio, with the code 0 gap tuned again.
     - make yield (50 samples, worst line of each band)
     - open
   * - P4
     - medium
     - At the ss_bcs crossing the mean gap is -11.0 ps and the 8 fs line
       -56.4 dBm against -57 dBm.
     - As P1 to P3.
     - hand run of the reviewer; pending row leakage_range
     - open
   * - P5
     - low
     - The DAC and the eight shapers draw 0.645 mW at tt against the plan's
       0.25 mW for that part (0.48 mW before), though the macro
       stays near 3.3 mW against 6 mW.
     - None. The power row holds with margin.
     - row power
     - open

The reviewer found sound: the reference needs no start-up (a supply ramp
to 1.08 V at ss_cold settles to the operating point), the legs and the
nbias diode stay saturated at every code and corner, the code 0 gap at
ff_lowv is -1.2 ps (-24.3 ps before) and at ff_wcs -1.0 ps, code 15
reaches 50 to 197 ps with no lost phase, the gap moves 0.51 ps per 10 mV of
fast supply step (0.64 ps before), and the reference device's own
mismatch is 0.73 % of its current.

5. Simulation cost
==================

One run of .ci/run on a fresh clone of commit 13e1912, on 8 cores with
nothing else running, took 61.0 minutes of wall time and 444.7 minutes of
CPU (user and system), against the 45 minutes and 250 CPU minutes of the
budget, which stands pending as ci_time. The two macros' configurations
were signed off side by side: signoff/dantrap.toml took 59.6 minutes of
wall time and 236.7 CPU minutes of user time, signoff/dantrap_diff.toml
58.3 minutes and 205.1 CPU minutes, signoff/core.toml 0.5 CPU minutes,
and the tests and builds the rest. The tt notch pair took about
164 CPU seconds (single-ended) and 186 CPU seconds (differential) in that
run, estimated from the wall time of its point as below.

Every bench point runs one simulation at a time, and with both
configurations running sixteen simulations shared the eight cores, so a
point's wall time is about 1.8 times its CPU time. The CPU minutes of each
bench in the table below are the wall times of its points, read from the
first and last file of each point and scaled by the configuration's user
CPU over the sum of its point wall times (0.56 single-ended, 0.54
differential). They are estimates, and the planted faults, which run after
the benches, are left out of the scaling.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 12 12

   * - Macro
     - Bench
     - Points
     - CPU, min
     - Longest point, wall min
   * - single-ended
     - mixing
     - samples 1 to 5
     - 89.8
     - 33.2
   * - single-ended
     - trim
     - tt, ss_cold, ff_hot
     - 76.5
     - 47.8 (tt)
   * - single-ended
     - notch
     - the three corners and samples 1 to 5
     - 21.8
     - 5.5
   * - single-ended
     - model, model_trim
     - the three corners
     - 21.1
     - 9.7
   * - single-ended
     - linearity, shaper, startup
     - tt, or the three corners
     - 23.8
     - 17.5
   * - single-ended
     - divider, driver, flow, logic
     - the three corners, or once
     - 3.8
     - 1.9
   * - differential
     - mixing
     - samples 1 to 5
     - 106.1
     - 39.7
   * - differential
     - trim
     - tt, ss_cold, ff_hot
     - 79.4
     - 50.6 (tt)
   * - differential
     - notch, startup, driver
     - the three corners
     - 18.0
     - 6.2
   * - both
     - planted faults
     - notch, model, logic and start-up
     - about 7 (wall)
     - 4.9 and 2.5 (wall)

A trim point at tt runs eleven whole-circuit pairs in sequence and each
mismatch sample seven, in both macros, so the trim and mixing benches hold
79 % of the CPU time and the two trim points at tt set the wall time. The
levers weighed before are in Design failures, sections 28 and 30, and
those for two macros in sections 42, 43 and 45. The third attempt found
that the step size and tolerances of a run save at most 12.7 % of a tt
pair run side by side, and none was taken, so ci_time stands pending with
three recorded attempts. A machine with two cores would need about
225 minutes for this run, past CI's limit of 120 minutes.

6. Review of the differential version
=====================================

The plan's sections on the differential version, the cost with two macros
and a trim that earns its place were read by one reviewer who had the
specification, the whole plan, the earlier findings, the reference paper
and the project's figures of the run of 7e4d498. Each finding is listed
in the table below with the row or run that covers it. D3 and D4 belong to
the trim's next revision and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - high
     - With every phase forced high in bypass, all 32 switches close and
       join in_p to in_n and out_p to out_n through a few ohms.
     - In bypass phases 0 to 3 are forced high and 4 to 7 low, so
       capacitors 0 to 3 carry in_p to out_p and 4 to 7 in_n to out_n.
       All eight drivers are one cell with a force-high and a force-low
       pin, which differ only in what they are tied to.
     - rows startup_bypass and bypass_loss of the differential
       configuration at every corner; the planted fault
       output_set_phase, which bypass_loss must catch
     - covered
   * - D2
     - high
     - The single-ended switch and driver stages on four switches a phase
       draw about 6.6 mW at tt and 250 MHz, and the 200 ohm loop holds
       four switches.
     - Switch, last stage and the stage before sized together on loss and
       S11 at 1.5 fs within the power row (Design failures, section 39).
     - rows power, loss_fs100, loss_fs250, loss_2fs_fs100,
       loss_2fs_fs250, s11_fs250, gate_edge, edge_duty_fs100,
       edge_duty_fs250 and gap_spread of the differential configuration
     - covered
   * - D3
     - high
     - A trim on the real-number model cannot read the 8 fs line, which
       has no charge injection in the model.
     - The differential version's trim runs on the transistors at every
       corner and in every sample, as the single-ended one does, so no
       code comes from the model. The pick by the 8 fs line is not built.
     - trim and mixing benches of the differential configuration
     - open
   * - D4
     - high
     - The gap drifts over supply and temperature, and the trim at 27 C
       and 1.2 V cannot remove it.
     - Not built. The drift budget belongs to the trim's next revision.
     - pending row leakage_range
     - open
   * - D5
     - medium
     - The 8, 16 and 24 fs lines cancel in the differential reading, while
       the common mode reaches the antenna through a balun of finite
       rejection, and a trim on the differential line alone could keep a
       wide code.
     - Differential lines held to the single-ended limits, common-mode
       lines to those limits plus 20 dB, the balun rejection that the
       datasheet states. The trim's pick requires loss and S11 within
       their limits at every candidate code.
     - leakage and leakage_common rows of the trim bench (every corner)
       and of the mixing bench (every sample) of the differential
       configuration
     - covered
