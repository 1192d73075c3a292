#-------------------------------------------------------------------------------
# leakage_tolerance.mk  Clock lines at a tighter reltol, outside CI
#-------------------------------------------------------------------------------

.PHONY: leakage-tolerance

# Reruns whenever a cell, deck or script that the runs read has changed
LEAKAGE_SOURCES := $(wildcard cells/*.spice benches/*.sp benches/*.spice scripts/*.tcl) signoff/dantrap.toml

leakage-tolerance: build/leakage_tolerance/results.txt

build/leakage_tolerance/results.txt: $(LEAKAGE_SOURCES) build/layout/core.gds
	@mkdir -p build/leakage_tolerance
	DANTRAP_JOBS=4 signoff sim $(CONFIG) leakage_tolerance --corner tt --samples 0 \
		--out build/leakage_tolerance/run > build/leakage_tolerance/sim.log 2>&1 \
		|| (tail -20 build/leakage_tolerance/sim.log; exit 1)
	cp build/leakage_tolerance/run/spec/leakage_tolerance/tt/tolerance.log $@
	cat $@
