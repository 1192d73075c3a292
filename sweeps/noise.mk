#-------------------------------------------------------------------------------
# noise.mk  Noise testbenches and estimates at three corners
#-------------------------------------------------------------------------------

.PHONY: noise

# Two simulations at a time, results in build/noise/results.txt
noise: build/layout/core.gds
	tclsh scripts/noise_runs.tcl
