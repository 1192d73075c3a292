Dantrap gap-budget testbench: shared bias of perturbed trim DAC copies
*-------------------------------------------------------------------------------
* gap_budget_dac.sp  Operating point of the trim DAC copies
*-------------------------------------------------------------------------------

* The copies and their instances come from a file that make gap-budget writes
* beside the deck. Each copy drives its own nbias_k, loaded only by gates in
* the phase path, so no load is needed at DC.
.include dac_copies.spice

.param code     = 8

vsupply     vdd            0       {vdd}
vtrim0      trim0          0       {vdd*(code - 2*floor(code/2))}
vtrim1      trim1          0       {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2      trim2          0       {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3      trim3          0       {vdd*(floor(code/8) - 2*floor(code/16))}

.control
set num_threads=1
op
print all
.endc

.end
