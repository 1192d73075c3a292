#-------------------------------------------------------------------------------
# layout.mk  Core layout and its picture
#-------------------------------------------------------------------------------

MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/core.gds build/layout/core_extracted.spice

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null >build/layout.log 2>&1 \
		|| (tail -20 build/layout.log; exit 1)
	@test -s $@ || (tail -20 build/layout.log; exit 1)

# Magic's extraction with the fingers of each device joined
build/layout/core_extracted.spice: build/layout/core.gds layout/extract.tcl scripts/core_netlist.tcl cells/core.spice
	rm -rf build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null >build/layout/extract.log 2>&1 \
		|| (tail -20 build/layout/extract.log; exit 1)
	@test -s build/layout/core_magic.spice || (tail -20 build/layout/extract.log; exit 1)
	tclsh scripts/core_netlist.tcl build/layout/core_magic.spice cells/core.spice $@

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/core.gds $@
