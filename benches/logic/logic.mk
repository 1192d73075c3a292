#-------------------------------------------------------------------------------
# logic.mk  ctrl testbench and reset test in Icarus
#-------------------------------------------------------------------------------

.PHONY: logic

logic:
	tclsh scripts/logic.tcl
