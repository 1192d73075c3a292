#-------------------------------------------------------------------------------
# trim_codes.mk  Whole circuit against trim code at tt
#-------------------------------------------------------------------------------

CODES ?= 0,4,8,12,15

.PHONY: trim-codes

# About 40 minutes on two cores
trim-codes: build/layout/core.gds
	@mkdir -p build/plots
	signoff sim $(CONFIG) notch --corner tt --samples 0 -j 2 --at code=$(CODES) --at fs=100e6,250e6 \
		--out build/trim_codes >build/trim_codes.log 2>&1 || (tail -20 build/trim_codes.log; exit 1)
	tclsh scripts/trim_codes.tcl build/trim_codes build/plots/trim_codes.dat doc/trim_codes.png
