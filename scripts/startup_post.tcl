#-------------------------------------------------------------------------------
# startup_post.tcl  Figures of the start-up bench
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "startup_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set dir $env(SIGNOFF_DIR)
set gates [lmap k {0 1 2 3 4 5 6 7} {format "v(xdut.xnotch.xcore.g%d)" $k}]

if {[catch {
    measure::check_log [file join $dir run.log]
    set fs [bench::deck_param [bench::read_file [file join $dir run.sp]] fs]
    set data [measure::read_wrdata [file join $dir startup.dat]]
    bench::analyse_startup $data $fs $env(SIGNOFF_VDD) $gates
} figures options]} {
    bench::finish_failed startup_post $figures $options {ready_delay_ns bypass_errors order_errors}
}
puts stderr [format "rst_n released at %.3f ns, ready at %.3f ns" \
    [expr {1e9 * [dict get $figures release]}] [expr {1e9 * [dict get $figures ready]}]]

puts [format "ready_delay_ns = %.3f" [expr {1e9 * [dict get $figures delay]}]]
puts [format "bypass_errors = %d" [dict get $figures bypass_errors]]
puts [format "order_errors = %d" [dict get $figures order_errors]]
