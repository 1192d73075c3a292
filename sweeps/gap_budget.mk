#-------------------------------------------------------------------------------
# gap_budget.mk  Mismatch budget of the handover gaps, outside CI
#-------------------------------------------------------------------------------

.PHONY: gap-budget

# About 17 CPU minutes with three ngspice runs at a time, written to
# doc/gap_budget.rst
gap-budget:
	tclsh scripts/gap_budget.tcl
