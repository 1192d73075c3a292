# Dantrap

Dantrap is a production-trimmed eight-path switched-RC notch filter hard
macro on IHP SG13G2 for sub-GHz receivers. It sits in series between the
antenna port and the LNA and notches a co-located transmitter's leakage at
fs, tuned from 100 to 250 MHz by the clock alone. It comes in two
versions that share the clock path and the trim:

| Version      | Top          | Ports                                | Switches and capacitors |
|--------------|--------------|--------------------------------------|-------------------------|
| single-ended | dantrap      | rf_in, rf_out, 50 ohm                | 8 switches of 100 um, 8 x 7 pF |
| differential | dantrap_diff | in_p, in_n, out_p, out_n, 100 ohm    | 32 switches of 88 um, 8 x 16.3 pF |

A master clock at 8 fs drives a self-correcting TSPC Johnson counter, whose
outputs are decoded by current-starved non-overlap stages into eight phases.
A 4-bit binary-weighted trim current DAC sets the non-overlap gap, and one
trim code serves the whole tuning range. Tapered gate drivers switch the
path capacitors. In the single-ended version each phase closes one switch
between the antenna node and a capacitor whose other plate is the output.
In the differential version each capacitor has an input and an output set
of switches: capacitor k takes in_p and out_p in phase k and in_n and out_n
in phase k+4, so each phase drives four switches, and the single-ended
filter's notch at 2 fs is gone.

    clk8 -> clock_buffer -> divider -> pulse_shaper x8 -> gate_driver x8 -> core
                               |          ^                   ^              |
                               q3  trim[3:0] -> trim_dac      bypass  rf_in -- rf_out
                               |                              |        bias
                    rst_n, enable -> ctrl -------------------+-> ready

    differential:  ... pulse_shaper x8 -> gate_driver_diff x8 -> core_diff
                                              ^                   in_p --||-- out_p
                           bypass: 0-3 high, 4-7 low              in_n --||-- out_n
                                                                  bias_diff (all four)

A start-up sequencer, ctrl, in kit standard cells holds the switches in
bypass for 16 fs periods after reset, then opens the notch and raises
ready. The single-ended bypass closes every switch. The differential one
holds phases 0 to 3 closed and 4 to 7 open, so capacitors 0 to 3 carry
in_p to out_p and 4 to 7 carry in_n to out_n, because closing all 32
switches would short both ports. A real-number SystemVerilog model of the
eight single-ended paths takes its parameters from block simulations at
each corner and runs the same production trim as the transistors. The
datasheet is doc/datasheet.rst, and its section 11 covers the
differential version.

## 1. Results

Every figure below comes from one run of `.ci/run` on a fresh clone of
commit 13e1912, which ended with exit 0 after 61.0 minutes of wall time
and 444.7 minutes of CPU on 8 cores, with the two macros signed off side
by side. That misses the budget of 45 minutes and 250 CPU minutes, and the
budget stands in signoff/pending as ci_time (the tt notch pair took about
164 CPU seconds in that run, design review, section 5).
`signoff run signoff/core.toml` ended SIGNOFF PASS, and
`signoff run signoff/dantrap.toml` and `signoff run signoff/dantrap_diff.toml`
SIGNOFF OPEN: every locked row was met, all five planted faults were
caught, and what failed stands in signoff/pending. For the single-ended
macro these are the gap spread in mismatch sample 5 and the clock leakage
at 250 MHz in mismatch samples 1, 3, 4 and 5, with the same figures as
the run of 7e4d498. For the differential version it is the switch-gate
edge at ss_cold. Beside them the pending list holds the leakage that a
design review found at points of the supply and temperature range that
sign-off does not run. doc/results.rst and doc/results_diff.rst hold
every table of that run. The single-ended core (switches, path capacitors
and last driver stages) is simulated from Magic's extraction of its
layout, with the fingers of each device joined, in every bench that holds
it, and every other block from its schematic; the column Source says
which. The differential version is simulated from its schematics, with
estimated wire loads in its core. Where a row holds at several corners or
samples, the worst figure is given with the corner that made it.

The locked rows of the specification are listed in the table below.

| Row                       | Limit      | Worst figure | Corner      | Source                 | Status |
|---------------------------|------------|--------------|-------------|------------------------|--------|
| function_typical          | >= 18 dB   | 25.7 dB      | tt          | extracted core         | met    |
| function_corners          | >= 18 dB   | 25.5 dB      | ff_hot      | extracted core         | met    |
| function_mismatch         | >= 18 dB   | 25.5 dB      | tt sample 4 | extracted core         | met    |
| rejection_fs100           | >= 18 dB   | 26.1 dB      | ff_hot      | extracted core         | met    |
| rejection_fs250           | >= 18 dB   | 23.7 dB      | ff_hot      | extracted core         | met    |
| offset_rejection_fs100    | >= 12 dB   | 12.8 dB      | ss_cold     | extracted core         | met    |
| offset_rejection_fs250    | >= 12 dB   | 12.5 dB      | ss_cold     | extracted core         | met    |
| loss_fs100                | <= 3.5 dB  | 2.71 dB      | ff_hot      | extracted core         | met    |
| loss_fs250                | <= 3.5 dB  | 1.58 dB      | ss_cold     | extracted core         | met    |
| s11_fs250                 | <= -10 dB  | -12.3 dB     | ff_hot      | extracted core         | met    |
| blocker_fs100             | >= 15 dB   | 26.3 dB      | tt          | extracted core         | met    |
| blocker_fs250             | >= 15 dB   | 24.2 dB      | tt          | extracted core         | met    |
| power                     | <= 6 mW    | 3.31 mW      | tt          | extracted core         | met    |
| iip3_fs100 (stretch)      | >= +10 dBm | +13.0 dBm    | tt          | extracted core         | met    |
| iip3_fs250 (stretch)      | >= +10 dBm | +13.6 dBm    | tt          | extracted core         | met    |
| harmonic_mixing (stretch) | <= -40 dBc | -49.7 dBc    | tt sample 3 | extracted core         | met    |
| model_agreement           | <= 1.5 dB  | 0.99 dB      | ss_cold     | model, extracted core  | met    |
| logic_bench               | 0          | 0            |             | Icarus                 | met    |
| logic_reset               | 0          | 0            |             | Icarus                 | met    |
| flow_setup_slack          | >= 0 ns    | 0.824 ns     | slow        | routed ctrl            | met    |
| flow_hold_slack           | >= 0 ns    | 0.181 ns     | fast        | routed ctrl            | met    |
| flow_violations           | 0          | 0            |             | routed ctrl            | met    |

The trim keeps code 0 at every corner and in every mismatch sample, on
the transistors and on the model alike. Before and after trim, the
rejection at fs is given in the table below, at the corner's own supply
and temperature.

| Corner  | Before, 100 MHz | Before, 250 MHz | After, 100 MHz | After, 250 MHz |
|---------|-----------------|-----------------|----------------|----------------|
| tt      | 26.9 dB         | 25.7 dB         | 26.3 dB        | 24.3 dB        |
| ss_cold | 27.4 dB         | 26.7 dB         | 26.5 dB        | 24.6 dB        |
| ff_hot  | 26.9 dB         | 25.5 dB         | 26.1 dB        | 23.7 dB        |

Before trim is the default code 8. After trim is lower because the trim
keeps the smallest gap that reaches 21 dB, which holds loss and S11 best.

The rows of the project's own configuration, from the same run, are listed
in the table below.

| Row                        | Limit      | Worst figure | Corner      | Source         | Status |
|----------------------------|------------|--------------|-------------|----------------|--------|
| divider_recovery           | <= 8 edges | 5 edges      | all         | schematic      | met    |
| divider_sequence           | 0          | 0            | all         | schematic      | met    |
| divider_clock_edge         | <= 40 ps   | 39.0 ps      | ss_cold     | schematic      | met    |
| shaper_overlap             | <= 0 ps    | -1.9 ps      | tt          | extracted core | met    |
| shaper_range               | >= 40 ps   | 97.6 ps      | tt          | extracted core | met    |
| shaper_step                | <= 15 ps   | 10.7 ps      | ss_cold     | extracted core | met    |
| shaper_monotonic           | 0          | 0            | all         | extracted core | met    |
| gate_edge                  | <= 50 ps   | 35.6 ps      | ss_cold     | extracted core | met    |
| edge_duty_fs250            | >= 0.88    | 1.03         | ff_hot      | extracted core | met    |
| edge_duty_fs100            | >= 0.95    | 1.01         | ff_hot      | extracted core | met    |
| switch_resistance          | <= 14 ohm  | 12.7 ohm     | ss_cold     | extracted core | met    |
| rf_in_capacitance          | <= 1.0 pF  | 0.60 pF      | ss_cold     | extracted core | met    |
| gap_spread                 | <= 10 ps   | 5.0 ps       | ss_cold     | extracted core | met    |
| gap_spread_mismatch        | <= 22 ps   | 23.6 ps      | tt sample 5 | extracted core | missed |
| startup_ready              | 60 to 64 ns | 62.2 to 62.9 ns | all      | extracted core, ctrl as standard cells | met |
| startup_bypass             | 0          | 0            | all         | extracted core, ctrl as standard cells | met |
| startup_order              | 0          | 0            | all         | extracted core, ctrl as standard cells | met |
| guard_hot rows (tt part)   | 18 dB, 3.5 dB, -10 dB | 24.1 dB, 2.43 dB, -12.7 dB | 1.32 V, 125 C | extracted core | met |
| guard_cold rows (tt part)  | 18 dB, 3.5 dB, -10 dB | 24.1 dB, 2.55 dB, -12.6 dB | 1.08 V, -40 C | extracted core | met |
| core_rf_in_capacitance     | <= 1.0 pF  | 0.60 pF      | ss_cold     | extracted layout | met  |
| leakage_low_fs100          | <= -57 dBm | -70.8 dBm    | ss_cold     | extracted core | met    |
| leakage_high_fs100         | <= -47 dBm | -61.4 dBm    | ss_cold     | extracted core | met    |
| leakage_low_fs250          | <= -57 dBm | -58.9 dBm    | ss_cold     | extracted core | met    |
| leakage_high_fs250         | <= -47 dBm | -55.9 dBm    | tt          | extracted core | met    |
| leakage_low_fs100_mismatch | <= -57 dBm | -66.0 dBm    | tt sample 5 | extracted core | met    |
| leakage_high_fs100_mismatch | <= -47 dBm | -55.9 dBm   | tt sample 3 | extracted core | met    |
| leakage_low_fs250_mismatch | <= -57 dBm | -50.7 dBm    | tt sample 3 | extracted core | missed |
| leakage_high_fs250_mismatch | <= -47 dBm | -46.0 dBm   | tt sample 3 | extracted core | missed |

The rows of the differential version's own configuration, from the same
run, are listed in the table below. The specification gives this version
no rows, so they hold it to the single-ended limits in differential
quantities, with loss at 2 fs as the row of its purpose.

| Row                          | Limit       | Worst figure | Corner       | Source    | Status |
|------------------------------|-------------|--------------|--------------|-----------|--------|
| function_typical             | >= 18 dB    | 28.5 dB      | tt           | schematic | met    |
| function_corners             | >= 18 dB    | 27.8 dB      | ff_hot       | schematic | met    |
| function_mismatch (kept code)| >= 18 dB    | 26.1 dB      | tt sample 4  | schematic | met    |
| rejection_fs100              | >= 18 dB    | 26.8 dB      | ff_hot       | schematic | met    |
| rejection_fs250              | >= 18 dB    | 25.9 dB      | ff_hot       | schematic | met    |
| offset_rejection_fs100       | >= 12 dB    | 12.1 dB      | ss_cold      | schematic | met    |
| offset_rejection_fs250       | >= 12 dB    | 12.1 dB      | ss_cold      | schematic | met    |
| loss_fs100                   | <= 3.5 dB   | 2.99 dB      | ss_cold      | schematic | met    |
| loss_fs250                   | <= 3.5 dB   | 2.67 dB      | ss_cold      | schematic | met    |
| loss_2fs_fs100               | <= 3.5 dB   | 2.68 dB      | ss_cold      | schematic | met    |
| loss_2fs_fs250               | <= 3.5 dB   | 2.77 dB      | ss_cold      | schematic | met    |
| s11_fs250                    | <= -10 dB   | -10.04 dB    | ss_cold      | schematic | met    |
| blocker_fs100                | >= 15 dB    | 27.2 dB      | tt           | schematic | met    |
| blocker_fs250                | >= 15 dB    | 26.4 dB      | tt           | schematic | met    |
| power                        | <= 6 mW     | 5.81 mW      | tt           | schematic | met    |
| harmonic_mixing (stretch)    | <= -40 dBc  | -46.8 dBc    | tt sample 1  | schematic | met    |
| gap_spread                   | <= 10 ps    | 5.9 ps       | ss_cold      | schematic | met    |
| gap_spread_mismatch          | <= 22 ps    | 21.3 ps      | tt sample 1  | schematic | met    |
| gate_edge                    | <= 50 ps    | 54.6 ps      | ss_cold      | schematic | missed |
| edge_duty_fs250, fs100       | >= 0.88, 0.95 | 1.02, 1.01 | ff_hot       | schematic | met    |
| port_capacitance             | <= 1.0 pF   | 0.55 pF      | ss_cold      | schematic | met    |
| startup_ready                | 60 to 64 ns | 62.2 to 62.9 ns | all       | schematic, ctrl as standard cells | met |
| startup_bypass, startup_order| 0           | 0            | all          | schematic, ctrl as standard cells | met |
| bypass_loss                  | <= 1 dB     | 0.89 dB      | ss_cold      | schematic, ctrl as standard cells | met |
| leakage_low (differential)   | <= -57 dBm  | -64.8 dBm    | tt sample 1, 250 MHz | schematic | met |
| leakage_high (differential)  | <= -47 dBm  | -67.6 dBm    | tt sample 1, 250 MHz | schematic | met |
| leakage_common_low           | <= -37 dBm  | -38.7 dBm    | ff_hot, 250 MHz | schematic | met |
| leakage_common_high          | <= -27 dBm  | -33.7 dBm    | ff_hot, 250 MHz | schematic | met |

The trim keeps code 0 at every corner and in every sample of the
differential version too. Its planted fault, the out_n switch of
capacitor 0 driven from phase 0 in place of phase 4, was caught by
bypass_loss. The S21 of both macros from 0.5 fs to 3 fs is drawn below
from transistor runs at tt, fs = 100 MHz and code 8 (make s21-png on
commit e1c80b7, whose cells are those of the CI run).

![S21 of both macros](doc/s21.png)

The drawn core measures 306 by 292 um (0.089 mm2), passes DRC with no
error and matches its schematic in LVS. The four planted faults of the
single-ended macro were caught: the gate_driver fault, which holds every switch open, by
function_typical; one switch gate wired to its neighbour's driver by
model_agreement_typical; a capacitor unit whose top plate misses its via by the
core's LVS; and ctrl releasing the bypass after 8 cycles by logic_bench.
Section 5 of the design review gives the cost of each bench in that run.
The block benches, the start-up testbench and the model were run at the
crossings of the supply, temperature and passive ranges on the cells of
this run (doc/crossings.rst), and every row was met there. make yield ran
50 fixed-seed samples at tt and code 0 (doc/yield.rst): 2 of 50 spread by
more than 22 ps and 15 of 50 miss -57 dBm below 1 GHz at 250 MHz.

![Core layout](doc/core_layout.png)

## 2. Commands

`signoff` is a tool the project needs. Only SIGNOFF PASS is signed off.
The test command and the sign-off below install what they use on a fresh
machine.

    make test       # tests of the measurement code, the model and the netlist writer
    make signoff    # builds the core layout and ctrl's netlist, then signs off signoff/dantrap.toml

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner (a
command bench then runs JOBS simulations at once, 3 by default, where
sign-off runs one for each bench point),
`make signoff CONFIG=signoff/dantrap_diff.toml` signs off the differential
version, and `make signoff CONFIG=signoff/core.toml` the drawn core alone.
`make sim CONFIG=signoff/dantrap_diff.toml BENCH=startup` runs one bench of
the differential version. .ci/run signs off every configuration, with the
two macros side by side.
The other targets are listed in the table below.

| Target              | What it does |
|---------------------|--------------|
| `make layout`       | Writes the core's GDS to build/layout from layout/core.tcl, and its extraction with the fingers of each device joined (layout/extract.tcl, scripts/core_netlist.tcl) |
| `make layout-png`   | Draws doc/core_layout.png from that GDS with KLayout |
| `make ctrl-netlist` | Synthesises rtl/ctrl.sv to the kit's standard cells with Yosys and writes build/ctrl/ctrl.spice for ngspice |
| `make logic`        | Runs ctrl's testbench and reset test in Icarus |
| `make flow`         | Places and routes ctrl with the kit's stock OpenROAD flow and prints its slack and violations |
| `make crossings`    | Runs the block benches at the crossings, outside CI, into build/crossings/results.txt |
| `make trim-codes`   | Runs the whole circuit at tt over trim codes and draws doc/trim_codes.png (about 40 minutes) |
| `make noise`        | Runs the .noise testbenches of the switch, the bias feed and the phase path at tt, ss_cold and ff_hot, and writes the noise estimates to build/noise/results.txt |
| `make leakage-tolerance` | Runs the tone-free leakage runs at tt at a tenth of the reltol beside the signed-off one, and writes the largest line difference to build/leakage_tolerance/results.txt |
| `make gap-budget`   | Runs the phase path at tt with one device moved at a time and writes each device's share of the handover-gap sigma to doc/gap_budget.rst (about 15 CPU minutes) |
| `make settle-check` | Runs the phase-path runs of the model benches at the signed-off settle and at 40 ns at tt, ss_cold and ff_hot, and writes the comparison to doc/settle_check.rst (about 38 CPU minutes) |
| `make yield`        | Runs the whole circuit in 50 fixed-seed mismatch samples at tt, code 0 and fs = 250 MHz, and writes doc/yield.rst and doc/gap_spread.png from build/yield/records.txt (about 3.5 CPU hours, or 30 minutes on 8 cores) |
| `make transfer-png` | Runs the model from 0.5 fs to 1.5 fs with the parameters of a model bench run at tt (MODEL_RUN, by default that of the last `make signoff`) and draws doc/transfer.png |
| `make topology`     | Runs the three candidate switch structures of the differential version at tt and 100 MHz and writes doc/topology.rst (about 16 CPU minutes) |
| `make s21-png`      | Runs both whole circuits at tt, 100 MHz and code 8 with tones from 0.5 fs to 3 fs and draws doc/s21.png (about 43 CPU minutes) |

The CPU minutes of make topology and make s21-png were measured on the
8-core machine of the CI run of 13e1912, with other runs sharing it, and
the tt notch pair took about 164 CPU seconds in that CI run.

gnuplot (Debian's gnuplot-nox) draws the charts from data files that the
scripts write, and .ci/setup installs it where it is missing.
