#-------------------------------------------------------------------------------
# linearity_post.tcl  Passband IIP3 of the linearity bench
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set dir [bench::signoff_dir linearity_post]

if {[catch {
    set deck [bench::read_file [file join $dir run.sp]]
    set input [bench::deck_param $deck tone_dbm]
    set settle [bench::deck_param $deck settle]
    set window [bench::deck_param $deck window]
    set figures {}
    foreach fs {100e6 250e6} {
        set tag fs[expr {int($fs / 1e6)}]
        lappend figures $tag [bench::analyse_linearity [file join $dir linearity_$tag.dat] \
            [list [file join $dir run.log]] $fs 5e6 $input $settle $window $env(SIGNOFF_VDD)]
    }
} message options]} {
    bench::finish_failed linearity_post $message $options {iip3_fs100_dbm iip3_fs250_dbm}
}

foreach {tag iip3} $figures {
    puts [format "iip3_%s_dbm = %.2f" $tag $iip3]
}
