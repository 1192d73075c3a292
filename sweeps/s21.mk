#-------------------------------------------------------------------------------
# s21.mk  S21 chart of both macros, outside CI
#-------------------------------------------------------------------------------

.PHONY: s21-png s21-chart

# At most two ngspice runs at a time
S21_JOBS ?= 2

# Both benches of sweeps/s21.toml at tt, then doc/s21.png
s21-png:
	DANTRAP_JOBS=$(S21_JOBS) tclsh scripts/s21_sweep.tcl run
	tclsh scripts/s21_sweep.tcl chart

# The chart again from build/s21/points.txt
s21-chart:
	tclsh scripts/s21_sweep.tcl chart
