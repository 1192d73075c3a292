#-------------------------------------------------------------------------------
# settle_check.mk  Phase-path settle against a longer run, outside CI
#-------------------------------------------------------------------------------

.PHONY: settle-check

SETTLE_OUT := build/settle_check

# SETTLE="100e6 30n 250e6 20n" checks a candidate in place of the settle that model.tcl takes.
# The record is written whether or not the check passes, and the target fails
# on any miss.
settle-check: layout ctrl-netlist
	@mkdir -p $(SETTLE_OUT)
	DANTRAP_SETTLE='$(SETTLE)' signoff sim sweeps/settle_check.toml settle_check \
		--corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(SETTLE_OUT)/run \
		> $(SETTLE_OUT)/sim.log 2>&1; \
	status=$$?; \
	tail -8 $(SETTLE_OUT)/sim.log; \
	tclsh scripts/settle_check.tcl record $(SETTLE_OUT)/run doc/settle_check.rst $$status
