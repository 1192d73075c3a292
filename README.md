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
commit 240f53a, whose `signoff run signoff/dantrap.toml` ended SIGNOFF OPEN.
Every figure is simulated on the schematic, since the core is not drawn
yet. Where a row holds at several corners or samples, the worst figure is
given with the corner that made it. Open rows stand in signoff/pending with
their reasons.

The locked rows of the specification are listed in the table below.

| Row                    | Limit        | Worst figure | Corner      | Status        |
|------------------------|--------------|--------------|-------------|---------------|
| function_typical       | >= 18 dB     | 27.1 dB      | tt          | met           |
| function_corners       | >= 18 dB     | 26.0 dB      | ff_hot      | met           |
| function_mismatch      | >= 18 dB     | 13.2 dB      | tt sample 3 | missed        |
| rejection_fs100        | >= 18 dB     | 25.4 dB      | ff_hot      | met           |
| rejection_fs250        | >= 18 dB     | 21.6 dB      | ff_hot      | met           |
| offset_rejection_fs100 | >= 12 dB     | 13.2 dB      | ss_cold     | met           |
| offset_rejection_fs250 | >= 12 dB     | 13.4 dB      | ss_cold     | met           |
| loss_fs100             | <= 3.5 dB    | 2.92 dB      | ff_hot      | met           |
| loss_fs250             | <= 3.5 dB    | 1.78 dB      | ss_cold     | met           |
| s11_fs250              | <= -10 dB    | -11.7 dB     | ff_hot      | met           |
| blocker_fs100          | >= 15 dB     | 26.3 dB      | tt          | met           |
| blocker_fs250          | >= 15 dB     | 23.4 dB      | tt          | met           |
| power                  | <= 6 mW      | 3.16 mW      | tt          | met           |
| iip3_fs100 (stretch)   | >= +10 dBm   | +13.1 dBm    | tt          | met           |
| iip3_fs250 (stretch)   | >= +10 dBm   | +14.2 dBm    | tt          | met           |
| harmonic_mixing (stretch) | <= -40 dBc | -23.0 dBc  | tt sample 5 | missed        |
| model_agreement        | <= 1.5 dB    |              |             | not built     |
| logic_bench, logic_reset |            |              |             | not built     |
| flow rows              |              |              |             | not built     |

The after-trim rows use the code that the trim keeps at 27 C and 1.2 V on
each process: code 3 at tt and ff_hot, code 1 at ss_cold. In mismatch
sample 3 no code reaches 21 dB at both fs, so that part fails trim, and
its harmonic-mixing product has no figure. Before trim, at the default
code 8, the rejection at fs is given in the table below.

| Corner  | 100 MHz | 250 MHz |
|---------|---------|---------|
| tt      | 27.6 dB | 27.1 dB |
| ss_cold | 29.4 dB | 32.3 dB |
| ff_hot  | 27.2 dB | 26.0 dB |

The block rows of the project's configuration, from the same run, are
listed in the table below.

| Row                | Limit      | Worst figure   | Corner  | Status |
|--------------------|------------|----------------|---------|--------|
| divider_recovery   | <= 8 edges | 5 edges        | all     | met    |
| divider_sequence   | 0          | 0              | all     | met    |
| divider_clock_edge | <= 40 ps   | 46.4 ps        | ss_cold | missed |
| shaper_overlap     | <= 0 ps    | -14.0 ps       | ss_cold | met    |
| shaper_range       | >= 40 ps   | no figure      | ss_cold | missed |
| shaper_step        | <= 15 ps   | no figure      | ss_cold | missed |
| shaper_monotonic   | 0          | no figure      | ss_cold | missed |
| gate_edge          | <= 50 ps   | 41.2 ps        | ss_cold | met    |
| edge_duty_fs250    | >= 0.88    | 0.954          | ss_cold | met    |
| edge_duty_fs100    | >= 0.95    | 0.989          | ff_hot  | met    |
| switch_resistance  | <= 14 ohm  | 12.7 ohm       | ss_cold | met    |
| rf_in_capacitance  | <= 1.0 pF  | 0.72 pF        | ss_cold | met    |

At ss_cold the shaper loses phase 1 at code 15, so its range, step and
monotonic rows have no figure there. The planted gate_driver fault, which
holds every switch open, is caught by function_typical. The run took
84 minutes of wall time and 426 minutes of CPU on 8 cores, which misses the
30-minute aim; section 3 of the design review gives the cost of each bench.

## 2. Commands

`signoff` is a tool the project needs. Only SIGNOFF PASS is signed off.
Both commands below install what they use on a fresh machine. The first
runs the tests of the measurement code, the second the sign-off of the
whole configuration.

    make test
    make signoff

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner.
