#-------------------------------------------------------------------------------
# Makefile  Sign-off, tests and long sweeps of Dantrap
#-------------------------------------------------------------------------------

CONFIG ?= signoff/dantrap.toml
BENCH  ?= notch
CORNER ?= tt

.PHONY: setup test signoff sim clean

setup:
	bash .ci/setup

test: setup
	tclsh tests/run.tcl

signoff: setup
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
