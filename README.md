# Dantrap

Dantrap is a production-trimmed, single-ended eight-path switched-RC notch
filter hard macro on IHP SG13G2 for sub-GHz receivers. It sits in series
between the 50 ohm antenna port and the LNA and notches a co-located
transmitter's leakage at fs, tuned from 100 to 250 MHz by the clock alone.

A master clock at 8 fs drives a self-correcting TSPC Johnson counter, whose
outputs are decoded by current-starved non-overlap stages into eight phases.
A 4-bit binary-weighted trim current DAC sets the non-overlap gap, and one
trim code serves the whole tuning range. Tapered gate drivers switch eight
7 pF path capacitors on the antenna node.

    clk8 -> clock_buffer -> divider -> pulse_shaper x8 -> gate_driver x8 -> core
                                          ^                                  |
                              trim[3:0] -> trim_dac              rf_in -- rf_out
                                                                  bias

## 1. Results

Every figure below comes from one run of `.ci/run` on a fresh clone of
commit 31bd310. `signoff run signoff/core.toml` ended SIGNOFF PASS and
`signoff run signoff/dantrap.toml` ended SIGNOFF OPEN, with every failure
on signoff/pending. The core (switches, path capacitors and last driver
stages) is simulated from its extracted layout in every bench that holds
it, and every other block from its schematic; the column Source says which.
Where a row holds at several corners or samples, the worst figure is given
with the corner that made it.

The locked rows of the specification are listed in the table below.

| Row                       | Limit      | Worst figure | Corner      | Source            | Status    |
|---------------------------|------------|--------------|-------------|-------------------|-----------|
| function_typical          | >= 18 dB   | 25.6 dB      | tt          | extracted core    | met       |
| function_corners          | >= 18 dB   | 24.0 dB      | ff_hot      | extracted core    | met       |
| function_mismatch         | >= 18 dB   | 25.4 dB      | tt sample 3 | extracted core    | met       |
| rejection_fs100           | >= 18 dB   | 24.4 dB      | ff_hot      | extracted core    | met       |
| rejection_fs250           | >= 18 dB   | 20.7 dB      | ff_hot      | extracted core    | met       |
| offset_rejection_fs100    | >= 12 dB   | 12.8 dB      | ss_cold     | extracted core    | met       |
| offset_rejection_fs250    | >= 12 dB   | 12.5 dB      | ss_cold     | extracted core    | met       |
| loss_fs100                | <= 3.5 dB  | 2.95 dB      | ff_hot      | extracted core    | met       |
| loss_fs250                | <= 3.5 dB  | 1.71 dB      | ss_cold     | extracted core    | met       |
| s11_fs250                 | <= -10 dB  | -11.8 dB     | ff_hot      | extracted core    | met       |
| blocker_fs100             | >= 15 dB   | 26.1 dB      | tt          | extracted core    | met       |
| blocker_fs250             | >= 15 dB   | 23.7 dB      | tt          | extracted core    | met       |
| power                     | <= 6 mW    | 3.37 mW      | tt          | extracted core    | met       |
| iip3_fs100 (stretch)      | >= +10 dBm | +12.9 dBm    | tt          | extracted core    | met       |
| iip3_fs250 (stretch)      | >= +10 dBm | +13.5 dBm    | tt          | extracted core    | met       |
| harmonic_mixing (stretch) | <= -40 dBc | -48.4 dBc    | tt sample 3 | extracted core    | met       |
| model_agreement           | <= 1.5 dB  |              |             |                   | not built |
| logic_bench, logic_reset  | 0          |              |             |                   | not built |
| flow rows                 |            |              |             |                   | not built |

The trim keeps code 0 at every corner and in every mismatch sample, as
code 0 already gives at least 21 dB at both fs at 27 C and 1.2 V and holds
the guard of 19 dB at 1.32 V, 125 C and 1.08 V, -40 C. Before and after
trim, the rejection at fs is given in the table below.

| Corner  | Before, 100 MHz | Before, 250 MHz | After, 100 MHz | After, 250 MHz |
|---------|-----------------|-----------------|----------------|----------------|
| tt      | 26.9 dB         | 25.6 dB         | 26.1 dB        | 23.8 dB        |
| ss_cold | 28.0 dB         | 27.8 dB         | 26.7 dB        | 24.8 dB        |
| ff_hot  | 26.3 dB         | 24.0 dB         | 24.4 dB        | 20.7 dB        |

Before trim is the default code 8. After trim is lower because the trim
keeps the smallest gap that reaches 21 dB, which holds loss and S11 best.

The rows of the project's own configuration, from the same run, are listed
in the table below.

| Row                        | Limit      | Worst figure | Corner      | Source         | Status |
|----------------------------|------------|--------------|-------------|----------------|--------|
| divider_recovery           | <= 8 edges | 5 edges      | all         | schematic      | met    |
| divider_sequence           | 0          | 0            | all         | schematic      | met    |
| divider_clock_edge         | <= 40 ps   | 39.0 ps      | ss_cold     | schematic      | met    |
| shaper_overlap             | <= 0 ps    | -4.6 ps      | ss_cold     | extracted core | met    |
| shaper_range               | >= 40 ps   | 60.6 ps      | ff_hot      | extracted core | met    |
| shaper_step                | <= 15 ps   | 10.9 ps      | ff_hot      | extracted core | met    |
| shaper_monotonic           | 0          | 0            | all         | extracted core | met    |
| gate_edge                  | <= 50 ps   | 44.0 ps      | ss_cold     | extracted core | met    |
| edge_duty_fs250            | >= 0.88    | 0.939        | ss_cold     | extracted core | met    |
| edge_duty_fs100            | >= 0.95    | 0.986        | ss_cold     | extracted core | met    |
| switch_resistance          | <= 14 ohm  | 12.7 ohm     | ss_cold     | extracted core | met    |
| rf_in_capacitance          | <= 1.0 pF  | 0.76 pF      | ss_cold     | extracted core | met    |
| gap_spread                 | <= 10 ps   | 5.4 ps       | ss_cold     | extracted core | met    |
| gap_spread_mismatch        | <= 22 ps   | 19.7 ps      | tt sample 3 | extracted core | met    |
| guard_hot rows (tt part)   | 18 dB, 3.5 dB, -10 dB | 21.8 dB, 2.54 dB, -12.3 dB | 1.32 V, 125 C | extracted core | met |
| guard_cold rows (tt part)  | 18 dB, 3.5 dB, -10 dB | 24.4 dB, 2.60 dB, -12.2 dB | 1.08 V, -40 C | extracted core | met |
| core_rf_in_capacitance     | <= 1.0 pF  | 0.75 pF      | ss_cold     | extracted layout | met  |

The drawn core measures 306 by 292 um (0.089 mm2), passes DRC with no
error and matches its schematic in LVS. The planted gate_driver fault,
which holds every switch open, is caught by function_typical, and the
planted layout fault, a capacitor unit whose top plate misses its via, is
caught by the core's LVS. The run took 43 minutes of wall time and
304 minutes of CPU on 8 cores, which misses the 30-minute aim; section 3
of the design review gives the cost of each bench. The block benches were
also run once at the crossings of the supply, temperature and passive
ranges, outside CI, and met every row there (project crossings record).

![Core layout](doc/core_layout.png)

## 2. Commands

`signoff` is a tool the project needs. Only SIGNOFF PASS is signed off.
The test command and the sign-off below install what they use on a fresh
machine.

    make test       # tests of the measurement code
    make signoff    # builds the core layout, then signs off signoff/dantrap.toml

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner, and
`make signoff CONFIG=signoff/core.toml` signs off the drawn core alone.
`make layout` writes the core's GDS to build/layout from layout/core.tcl,
and `make layout-png` draws doc/core_layout.png from it with KLayout.
`make ctrl-netlist` synthesises rtl/ctrl.sv with Yosys to the kit's standard
cells and writes the SPICE subcircuit build/ctrl/ctrl.spice, which the
start-up bench simulates as transistors.
`make crossings` runs the block benches at the crossings, outside CI,
and writes build/crossings/results.txt. `make transfer-data` runs the
real-number model from 0.5 fs to 1.5 fs at fs = 100 and 250 MHz, with the
parameters that the last model bench run at tt left in its run folder
(`make sim BENCH=model CORNER=tt`), and writes build/plots/transfer_fs100.dat
and transfer_fs250.dat (frequency in Hz, model |S21| in dB).
