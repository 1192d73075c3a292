# Dantrap

Dantrap is an eight-path switched-RC notch filter hard macro on IHP SG13G2
for sub-GHz receivers. A master clock at 8 fs drives a self-correcting TSPC
Johnson counter, whose outputs are decoded by current-starved non-overlap
stages into eight phases. A 4-bit binary-weighted trim current DAC sets the
non-overlap gap, and one trim code serves the whole tuning range. The gate
drivers switch eight path capacitors on the antenna node, which notches a
blocker at fs.

    clk8 -> clock_buffer -> divider -> pulse_shaper x8 -> gate_driver x8 -> core
                                          ^                                  |
                              trim[3:0] -> trim_dac              rf_in -- rf_out
                                                                  bias

## 1. Results

The table below holds the figures simulated so far. Every other locked row
is open and stands in signoff/pending.

| Row              | Limit       | Figure    | Corner | Source    | Run                                   |
|------------------|-------------|-----------|--------|-----------|---------------------------------------|
| function_typical | >= 18 dB    | 27.1 dB   | tt     | schematic | `signoff sim ... notch --corner tt`   |
| power            | <= 6 mW     | 3.16 mW   | tt     | schematic | `signoff sim ... notch --corner tt`   |

The same run gave a loss of 1.99 dB at 1.5 fs and S11 of -11.5 dB at the
default code 8. No full `signoff run` of the configuration has been made
yet, so no figure here comes from CI.

## 2. Commands

The tests of the measurement code and the sign-off are run with:

    make test
    bash .ci/setup && make signoff

`signoff` is a tool the project needs. Only SIGNOFF PASS is signed off.
