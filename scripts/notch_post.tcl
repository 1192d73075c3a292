#-------------------------------------------------------------------------------
# notch_post.tcl  Figures of the notch bench
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

# Usage: tclsh scripts/notch_post.tcl [single|diff]
set macro [expr {[llength $argv] > 0 ? [lindex $argv 0] : "single"}]
if {[catch {bench::use_macro $macro} message]} {
    puts stderr "notch_post: $message"
    exit 1
}

set dir [bench::signoff_dir notch_post]

if {[catch {
    set deck [bench::read_file [file join $dir run.sp]]
    set fs [bench::deck_param $deck fs]
    set settle [bench::deck_param $deck settle]
} message]} {
    puts stderr "notch_post: $message"
    exit 1
}
set window [bench::window $fs]

if {[catch {
    bench::analyse_pair [file join $dir phase0.dat] [file join $dir phase180.dat] \
        [list [file join $dir run.log]] $fs $settle $window $env(SIGNOFF_VDD)
} figures options]} {
    bench::finish_failed notch_post $figures $options \
        [concat {rejection_db loss_db s11_db supply_power_mw gap_min_ps gap_max_ps gap_spread_ps} \
            [expr {$macro eq "diff" ? "loss_2fs_db" : ""}]]
}
set gaps [measure::gap_spread [dict get $figures gaps]]
puts stderr "handover gaps 0-1 to 7-0, ps: [join [lmap gap [dict get $figures gaps] {format %.2f [expr {1e12 * $gap}]}] { }]"

puts [format "rejection_db = %.3f" [dict get $figures rejection]]
puts [format "loss_db = %.3f" [dict get $figures loss]]
puts [format "s11_db = %.3f" [dict get $figures s11]]
puts [format "supply_power_mw = %.4f" [dict get $figures power_mw]]
puts [format "gap_min_ps = %.2f" [expr {1e12 * [dict get $gaps min]}]]
puts [format "gap_max_ps = %.2f" [expr {1e12 * [dict get $gaps max]}]]
puts [format "gap_spread_ps = %.2f" [expr {1e12 * [dict get $gaps spread]}]]
if {$macro eq "diff"} {
    puts [format "loss_2fs_db = %.3f" [dict get $figures loss_second]]
}
