#-------------------------------------------------------------------------------
# topology.mk  Differential switch structures at tt, outside CI
#-------------------------------------------------------------------------------

.PHONY: topology

# At most two ngspice runs at a time
TOPOLOGY_JOBS ?= 1

# Six runs from the schematics, written to doc/topology.rst
topology:
	tclsh scripts/topology.tcl $(TOPOLOGY_JOBS)
