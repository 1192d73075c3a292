#-------------------------------------------------------------------------------
# ctrl_synth.tcl  Yosys synthesis of ctrl to kit standard cells
#-------------------------------------------------------------------------------

# Usage: yosys -c scripts/ctrl_synth.tcl, with CTRL_SOURCE, CTRL_LIBERTY and
# CTRL_GATES set in the environment

yosys -import

foreach name {CTRL_SOURCE CTRL_LIBERTY CTRL_GATES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ctrl_synth: $name is not set"
    }
}
set liberty $::env(CTRL_LIBERTY)

# Fill, decap and antenna cells carry dont_use in the Liberty already. The
# others are the kit flow's own list (clock gates, bus holder, the double
# drive flip-flop).
set dont_use {}
foreach pattern {*fill* *decap* *antenna* sg13g2_sighold sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $pattern
}

#-------------------------------------------------------------------------------
# Elaboration and generic synthesis
#-------------------------------------------------------------------------------

read_slang $::env(CTRL_SOURCE) --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten

#-------------------------------------------------------------------------------
# Mapping to the kit
#-------------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$dont_use

# The clock enters through one buffer, so the divider's clock tap, sized
# for a single buf_1 input, drives one pin
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sg13g2_*/CLK
clkbufmap -buf sg13g2_buf_1 X:A ctrl

abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge

# An output that equals another port gets a buffer, since a SPICE subcircuit
# cannot join two of its ports without a device
insbuf -buf sg13g2_buf_1 A X

# The kit cells' pin directions, read above, let the check find undriven nets
check -assert -mapped -noinit
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $::env(CTRL_GATES)
