#-------------------------------------------------------------------------------
# yield.mk  Mismatch yield of the whole circuit, outside CI
#-------------------------------------------------------------------------------

YIELD_SAMPLES ?= 50
YIELD_CODE    ?= 0

.PHONY: yield yield-report

# The yield run takes every core it is given. The Makefile's JOBS of 3 suits
# one command bench run by hand, so the target sets 8 unless the command line
# names another.
yield: JOBS = 8
yield: layout
	tclsh scripts/yield.tcl run $(YIELD_SAMPLES) $(JOBS) $(YIELD_CODE)

# The document and chart again from build/yield/records.txt
yield-report:
	tclsh scripts/yield.tcl report
