#-------------------------------------------------------------------------------
# Makefile  Sign-off, tests and long sweeps of Dantrap
#-------------------------------------------------------------------------------

CONFIG ?= signoff/dantrap.toml
BENCH  ?= notch
CORNER ?= tt
JOBS   ?= 3

.PHONY: setup test signoff sim transfer-data transfer-png clean

setup:
	bash .ci/setup

test: setup
	tclsh tests/run.tcl

signoff: setup layout ctrl-netlist
	signoff run $(CONFIG)

# A command bench run by hand may use more than one core
sim: layout ctrl-netlist
	DANTRAP_JOBS=$(JOBS) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The model's transfer at tt, from the parameters of the model bench's run,
# and its chart with the transistor depths of the same run
MODEL_RUN ?= build/signoff/dantrap/spec/model/tt

transfer-data:
	tclsh scripts/transfer.tcl $(MODEL_RUN)

transfer-png: transfer-data
	tclsh scripts/transfer_plot.tcl build/plots $(MODEL_RUN) doc/transfer.png

clean:
	rm -rf build

include layout/layout.mk
include rtl/ctrl.mk
include sweeps/crossings.mk
include benches/logic/logic.mk
include flow/flow.mk
include sweeps/trim_codes.mk
include sweeps/noise.mk
include sweeps/leakage_tolerance.mk
include sweeps/yield.mk
include sweeps/gap_budget.mk
include sweeps/settle_check.mk
include sweeps/topology.mk
include sweeps/s21.mk
