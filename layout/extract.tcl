#-------------------------------------------------------------------------------
# extract.tcl  Flat extraction of the drawn core
#-------------------------------------------------------------------------------

# Wiring capacitance only, as signed off. Fingers stay separate here and are
# joined by scripts/core_netlist.tcl.
file mkdir build/layout/extract
gds read build/layout/core.gds
load core
select top cell
extract path build/layout/extract
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p build/layout/extract -o build/layout/core_magic.spice
quit -noprompt
