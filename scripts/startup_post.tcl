#-------------------------------------------------------------------------------
# startup_post.tcl  Figures of the start-up bench
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

# Levels of the eight gates in bypass. The differential macro closes paths 0
# to 3 only, because all eight would short both ports.
set patterns [dict create single {1 1 1 1 1 1 1 1} diff {1 1 1 1 0 0 0 0}]
set macro [expr {$argc > 0 ? [lindex $argv 0] : "single"}]
if {$argc > 1 || ![dict exists $patterns $macro]} {
    puts stderr "startup_post: usage: startup_post.tcl ?single|diff?"
    exit 1
}
bench::use_macro $macro

set dir [bench::signoff_dir startup_post]
set gates [lmap k {0 1 2 3 4 5 6 7} {format "v(xdut.xnotch.xcore.g%d)" $k}]
set names {ready_delay_ns bypass_errors order_errors}
if {$macro eq "diff"} {
    lappend names bypass_loss_db
}

if {[catch {
    measure::check_log [file join $dir run.log]
    set fs [bench::deck_param [bench::read_file [file join $dir run.sp]] fs]
    set data [measure::read_wrdata [file join $dir startup.dat]]
    bench::analyse_startup $data $fs $env(SIGNOFF_VDD) $gates [dict get $patterns $macro]
} figures options]} {
    bench::finish_failed startup_post $figures $options $names
}
puts stderr [format "rst_n released at %.3f ns, ready at %.3f ns" \
    [expr {1e9 * [dict get $figures release]}] [expr {1e9 * [dict get $figures ready]}]]

puts [format "ready_delay_ns = %.3f" [expr {1e9 * [dict get $figures delay]}]]
puts [format "bypass_errors = %d" [dict get $figures bypass_errors]]
puts [format "order_errors = %d" [dict get $figures order_errors]]

if {$macro eq "diff"} {
    if {[catch {
        bench::bypass_loss $data $fs [dict get $figures release] [dict get $figures ready]
    } bypass options]} {
        bench::finish_failed startup_post $bypass $options {bypass_loss_db}
    }
    set start [dict get $bypass start]
    puts stderr [format "bypass loss read from %.3f to %.3f ns" [expr {1e9 * $start}] \
        [expr {1e9 * ($start + [dict get $bypass window])}]]
    puts [format "bypass_loss_db = %.3f" [dict get $bypass loss]]
}
