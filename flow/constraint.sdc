#-------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of ctrl
#-------------------------------------------------------------------------------

current_design ctrl

#-------------------------------------------------------------------------------
# Clock
#-------------------------------------------------------------------------------

# Q3 of the divider runs at fs, at most 250 MHz (4 ns). The clock is set to
# 3.2 ns, the fs of a 2.5 GHz master clock, the divider's own toggle budget,
# so ctrl never limits the clock before the divider does.
set clk_period 3.2
set master_period [expr {$clk_period / 8.0}]

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

#-------------------------------------------------------------------------------
# Reset release
#-------------------------------------------------------------------------------

# rst_n and enable are asynchronous, but their release is timed through the
# recovery and removal checks of the flip-flops. The divider leaves reset
# with them and its first Q3 edge comes four master cycles later. The
# release is placed three master cycles ahead of that edge, one cycle for
# where it falls between master edges.
set release_delay [expr {$clk_period - 3 * $master_period}]
set_input_delay $release_delay -clock clk [get_ports {rst_n enable}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n enable}]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------

# bypass reaches the bypass gates of eight gate drivers across the core
set_load 0.2  [get_ports bypass]
set_load 0.05 [get_ports ready]
set_output_delay 0.0 -clock clk [get_ports {bypass ready}]

#-------------------------------------------------------------------------------
# Derate
#-------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
