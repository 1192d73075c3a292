#-------------------------------------------------------------------------------
# Makefile  Sign-off, tests and long sweeps of Dantrap
#-------------------------------------------------------------------------------

CONFIG ?= signoff/dantrap.toml
BENCH  ?= notch
CORNER ?= tt

.PHONY: setup test signoff sim transfer-data clean

setup:
	bash .ci/setup

test: setup
	tclsh tests/run.tcl

signoff: setup layout
	signoff run $(CONFIG)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The model's transfer at tt, from the parameters of the model bench's run
transfer-data:
	tclsh scripts/transfer.tcl

clean:
	rm -rf build

include layout/layout.mk
include sweeps/crossings.mk
