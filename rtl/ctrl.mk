#-------------------------------------------------------------------------------
# ctrl.mk  Gate-level and SPICE netlists of ctrl
#-------------------------------------------------------------------------------

STDCELL       ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY  ?= $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT      ?= $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: ctrl-netlist

ctrl-netlist: build/ctrl/ctrl.spice

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/ctrl
	CTRL_SOURCE=rtl/ctrl.sv CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_GATES=$@ \
		yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl \
		|| (rm -f $@; tail -20 build/ctrl/synth.log; exit 1)

build/ctrl/ctrl.spice: build/ctrl/ctrl.v scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_netlist.tcl $< $(CTRL_KIT) $@
