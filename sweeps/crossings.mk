#-------------------------------------------------------------------------------
# crossings.mk  Block benches at the corner crossings, outside CI
#-------------------------------------------------------------------------------

CROSSINGS_CONFIG ?= sweeps/crossings.toml

.PHONY: crossings

crossings: layout
	tclsh scripts/crossings.tcl $(CROSSINGS_CONFIG)
