#-------------------------------------------------------------------------------
# crossings.mk  Block benches at the corner crossings, outside CI
#-------------------------------------------------------------------------------

CROSSINGS_CONFIG ?= sweeps/crossings.toml

.PHONY: crossings

crossings: layout ctrl-netlist
	tclsh scripts/crossings.tcl $(CROSSINGS_CONFIG)
