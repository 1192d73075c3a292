#-------------------------------------------------------------------------------
# test_bench.tcl  Whole-run analysis on synthetic notch runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

set pi [expr {acos(-1.0)}]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_bench_[pid]]
file mkdir $work
set cases [file join [file dirname [info script]] cases]

#-------------------------------------------------------------------------------
# Synthetic runs
#-------------------------------------------------------------------------------

# Closed-form notch: parallel RLC tank between the 50 ohm source and load
proc tank_impedance {f r c f0} {
    global pi
    set inductance [expr {1.0 / (pow(2.0 * $pi * $f0, 2) * $c)}]
    set omega [expr {2.0 * $pi * $f}]
    measure::cdiv {1.0 0.0} [list [expr {1.0 / $r}] [expr {$omega * $c - 1.0 / ($omega * $inductance)}]]
}

proc phasor_value {phasor omega t} {
    expr {[lindex $phasor 0] * cos($omega * $t) - [lindex $phasor 1] * sin($omega * $t)}
}

# Writes one run as ngspice's wrdata would, from 1 ns before the window: the
# fs tone at phase degrees and the 1.5 fs tone, each 63.2 mV peak, the gates
# in the order given (one slot a master period, the rise after slot p late by
# gap p, in ps), a clock spur at fs and a supply current. Gate edges fall 1 ps
# after a sample, so each crossing lies halfway between two samples.
proc write_run {path fs r c f0 phase order {spur 0.002} {gate_high 1.2} {gaps {0 0 0 0 0 0 0 0}}
               {multiples {1.0 1.5}} {columns {v(rf_out) v(port) v(src) i(vsupply)}}} {
    global pi
    set amplitude 0.0632
    set master [expr {1.0 / (8.0 * $fs)}]
    set period [expr {1.0 / $fs}]
    set start 80e-9
    set stop [expr {$start + 2.0 / $fs}]
    set tones {}
    foreach multiple $multiples {
        set f [expr {$multiple * $fs}]
        set degrees [expr {$multiple == 1.0 ? $phase : 0.0}]
        set source [list [expr {$amplitude * cos($degrees * $pi / 180.0)}] \
                         [expr {$amplitude * sin($degrees * $pi / 180.0)}]]
        set zin [measure::cadd [tank_impedance $f $r $c $f0] {50.0 0.0}]
        set port [measure::cdiv [measure::cmul $source $zin] [measure::cadd $zin {50.0 0.0}]]
        set out [measure::cdiv [measure::cscale $source 50.0] [measure::cadd $zin {50.0 0.0}]]
        lappend tones [list [expr {2.0 * $pi * $f}] $source $port $out]
    }
    set channel [open $path w]
    puts $channel "time [join $columns { }] [join $bench::gates { }]"
    set intervals {}
    for {set p 0} {$p < 8} {incr p} {
        set rise [expr {$p * $master + 1e-12 * [lindex $gaps [expr {($p + 7) % 8}]] + 1e-12}]
        lappend intervals [list [lindex $order $p] $rise [expr {($p + 1) * $master + 1e-12}]]
    }
    for {set t [expr {$start - 1e-9}]} {$t <= $stop + 1e-15} {set t [expr {$t + 2e-12}]} {
        set values [list $t]
        foreach column {3 2 1} {
            set v 0.0
            foreach tone $tones {
                set v [expr {$v + [phasor_value [lindex $tone $column] [lindex $tone 0] $t]}]
            }
            lappend values $v
        }
        lset values 1 [expr {[lindex $values 1] + $spur * cos(2.0 * $pi * $fs * $t + 0.7)}]
        lappend values -2.5e-3
        set high [lrepeat 8 0]
        foreach interval $intervals {
            lassign $interval gate rise fall
            foreach shift {-1 0 1 2} {
                set u [expr {$t - $start - $shift * $period}]
                if {$u >= $rise && $u < $fall} {
                    lset high $gate 1
                }
            }
        }
        foreach on $high {
            lappend values [expr {$on ? $gate_high : 0.0}]
        }
        puts $channel [join [lmap v $values {format %.9e $v}] " "]
    }
    close $channel
}

proc write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc pair {name fs r c f0 {order {0 1 2 3 4 5 6 7}} {gate_high 1.2} {gaps {0 0 0 0 0 0 0 0}}} {
    global work
    write_run [file join $work ${name}_0.dat] $fs $r $c $f0 0.0 $order 0.002 $gate_high $gaps
    write_run [file join $work ${name}_180.dat] $fs $r $c $f0 180.0 $order 0.002 $gate_high $gaps
    write_log [file join $work ${name}.log] "No. of Data Rows : 4001"
    bench::analyse_pair [file join $work ${name}_0.dat] [file join $work ${name}_180.dat] \
        [list [file join $work ${name}.log]] $fs 80e-9 [bench::window $fs] 1.2
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#-------------------------------------------------------------------------------
# Whole runs
#-------------------------------------------------------------------------------

test pair-ideal-tank {the ideal tank reads 26.0 dB, its loss, S11 and power} -body {
    set figures [pair ideal 250e6 1900.0 28e-12 250e6]
    set zin [measure::cadd [tank_impedance 375e6 1900.0 28e-12 250e6] {50.0 0.0}]
    set s11 [measure::cdiv [measure::csub $zin {50.0 0.0}] [measure::cadd $zin {50.0 0.0}]]
    set loss [expr {-20.0 * log10(100.0 / [measure::cabs [measure::cadd $zin {50.0 0.0}]])}]
    list [format %.2f [dict get $figures rejection]] [near [dict get $figures loss] $loss 0.01] \
         [near [dict get $figures s11] [measure::s11_db $s11] 0.05] \
         [format %.2f [dict get $figures power_mw]]
} -result {26.02 1 1 3.00}

test pair-misplaced {a centre at 1.1 fs reads shallower at 100 MHz} -body {
    set figures [pair misplaced 100e6 1900.0 28e-12 110e6]
    set zin [measure::cadd [tank_impedance 100e6 1900.0 28e-12 110e6] {50.0 0.0}]
    set expected [expr {-20.0 * log10(100.0 / [measure::cabs [measure::cadd $zin {50.0 0.0}]])}]
    list [near [dict get $figures rejection] $expected 0.02] [expr {[dict get $figures rejection] < 18.0}]
} -result {1 1}

test pair-depth-halved {a 13 dB tank reads 13 dB} -body {
    set r [expr {100.0 * pow(10.0, 13.0 / 20.0) - 100.0}]
    format %.2f [dict get [pair halved 250e6 $r 28e-12 250e6] rejection]
} -result 13.00

test pair-open-switches {a passband loss over 6 dB voids the run} -body {
    # a 20 kohm tank at 1.5 fs stands for switches that never close
    pair open 250e6 20000.0 0.3e-12 375e6
} -returnCodes error -match glob -result {*switches do not close*}

test pair-out-of-order {gates out of order void the run} -body {
    pair order 250e6 1900.0 28e-12 250e6 {0 2 1 3 4 5 6 7}
} -returnCodes error -match glob -result {*out of order*}

test pair-gates-low {gates that never reach half the supply void the run} -body {
    pair low 250e6 1900.0 28e-12 250e6 {0 1 2 3 4 5 6 7} 0.5
} -returnCodes error -match glob -result {*do not run*}

test pair-gaps {the handover gaps of the 0-degree run are returned in order} -body {
    set figures [pair gaps 250e6 1900.0 28e-12 250e6 {0 1 2 3 4 5 6 7} 1.2 {24 -16 40 8 -30 52 4 16}]
    set spread [measure::gap_spread [dict get $figures gaps]]
    list [lmap gap [dict get $figures gaps] {format %.1f [expr {1e12 * $gap}]}] \
         [format %.1f [expr {1e12 * [dict get $spread spread]}]] [format %.2f [dict get $figures rejection]]
} -result {{24.0 -16.0 40.0 8.0 -30.0 52.0 4.0 16.0} 82.0 26.02}

test pair-gaps-ideal {gates that hand over at the same instant give no gap} -body {
    set figures [pair ideal 250e6 1900.0 28e-12 250e6]
    lmap gap [dict get $figures gaps] {format %.1f [expr {1e12 * $gap}]}
} -result {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}

test pair-gate-missing {a run without one gate column fails and is not void} -body {
    set path [file join $work ideal_0.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] v(xdut.xcore.g5)]
    set channel [open [file join $work nogate_0.dat] w]
    foreach line $lines {
        puts $channel [join [lreplace [regexp -all -inline {\S+} $line] $column $column] " "]
    }
    close $channel
    set code [catch {bench::analyse_pair [file join $work nogate_0.dat] [file join $work ideal_180.dat] \
        [list [file join $work ideal.log]] 250e6 80e-9 8e-9 1.2} message options]
    list $code [bench::is_void $options] [string match {*no column v(xdut.xcore.g5)*} $message]
} -result {1 0 1}

test pair-transient-op {a transient operating point voids the run} -body {
    write_run [file join $work top_0.dat] 250e6 1900.0 28e-12 250e6 0.0 {0 1 2 3 4 5 6 7}
    write_run [file join $work top_180.dat] 250e6 1900.0 28e-12 250e6 180.0 {0 1 2 3 4 5 6 7}
    bench::analyse_pair [file join $work top_0.dat] [file join $work top_180.dat] \
        [list [file join $cases log_transient_op.log]] 250e6 80e-9 8e-9 1.2
} -returnCodes error -match glob -result {*fell back*}

test pair-missing-file {a missing second run fails} -body {
    bench::analyse_pair [file join $work ideal_0.dat] [file join $work none_180.dat] \
        [list [file join $work ideal.log]] 250e6 80e-9 8e-9 1.2
} -returnCodes error -match glob -result {*no waveform file*}

test void-kinds {a circuit failure voids the run, a missing or garbled input does not} -body {
    set kinds {}
    foreach run {
        {pair open 250e6 20000.0 0.3e-12 375e6}
        {pair order 250e6 1900.0 28e-12 250e6 {0 2 1 3 4 5 6 7}}
        {bench::analyse_pair [file join $work ideal_0.dat] [file join $work none_180.dat]
            [list [file join $work ideal.log]] 250e6 80e-9 8e-9 1.2}
        {bench::analyse_pair [file join $cases wave_nan.dat] [file join $cases wave_nan.dat]
            [list [file join $work ideal.log]] 250e6 80e-9 8e-9 1.2}
    } {
        catch [string map {"\n" " "} $run] message options
        lappend kinds [bench::is_void $options]
    }
    set kinds
} -result {1 1 0 0}

#-------------------------------------------------------------------------------
# Deck helpers
#-------------------------------------------------------------------------------

test spice-numbers {SPICE suffixes scale, and text that is no number fails} -body {
    list [format %.3g [bench::spice_number 80n]] [bench::spice_number 1.5meg] \
         [bench::spice_number 250e6] [catch {bench::spice_number {{2/fs}}}]
} -result {8e-08 1500000.0 250000000.0 1}

test deck-params {plain values are read and replaced, a missing one fails} -body {
    set deck ".param fs        = 250e6\n.param code = 8\n.param window = {2/fs}\n"
    set changed [bench::set_params $deck {fs 100e6 code 3}]
    list [bench::deck_param $changed fs] [bench::deck_param $changed code] \
         [catch {bench::deck_param $changed window}] [catch {bench::set_params $deck {settle 80n}}]
} -result {100000000.0 3.0 1 1}

test offset-window {the offset window holds whole cycles of the tone} -body {
    list [format %.4e [bench::offset_window 256e6 250e6]] [format %.4e [bench::offset_window 106e6 100e6]]
} -result {7.8125e-09 1.8868e-08}

#-------------------------------------------------------------------------------
# Differential runs
#-------------------------------------------------------------------------------

# The same closed-form tank read as the differential macro's columns, with a
# third tone at 2 fs
proc pair_diff {name fs r c f0} {
    global work
    set columns {out_d port_d src_d i(vsupply)}
    foreach phase {0 180} {
        write_run [file join $work ${name}_$phase.dat] $fs $r $c $f0 $phase.0 {0 1 2 3 4 5 6 7} \
            0.002 1.2 {0 0 0 0 0 0 0 0} {1.0 1.5 2.0} $columns
    }
    write_log [file join $work ${name}.log] "No. of Data Rows : 4001"
    bench::use_macro diff
    set code [catch {
        bench::analyse_pair [file join $work ${name}_0.dat] [file join $work ${name}_180.dat] \
            [list [file join $work ${name}.log]] $fs 80e-9 [bench::window $fs] 1.2
    } figures options]
    bench::use_macro single
    return -options $options $figures
}

proc tank_loss {f r c f0} {
    set zin [measure::cadd [tank_impedance $f $r $c $f0] {50.0 0.0}]
    expr {-20.0 * log10(100.0 / [measure::cabs [measure::cadd $zin {50.0 0.0}]])}
}

test diff-second-tone {the differential run reads the loss at 2 fs of its third tone} -body {
    set figures [pair_diff second 250e6 1900.0 28e-12 250e6]
    list [format %.2f [dict get $figures rejection]] \
         [near [dict get $figures loss_second] [tank_loss 500e6 1900.0 28e-12 250e6] 0.01] \
         [near [dict get $figures loss] [tank_loss 375e6 1900.0 28e-12 250e6] 0.01]
} -result {26.02 1 1}

test diff-second-notch {a tank centred at 2 fs shows its depth in the loss at 2 fs} -body {
    set figures [pair_diff notch2 100e6 1900.0 28e-12 200e6]
    format %.1f [dict get $figures loss_second]
} -result 26.0

test single-no-second {a single-ended run has no loss at 2 fs} -body {
    dict get [pair nosecond 250e6 1900.0 28e-12 250e6] loss_second
} -result {}

test diff-columns-missing {a differential reading of single-ended columns fails} -body {
    global work
    pair singlecols 250e6 1900.0 28e-12 250e6
    bench::use_macro diff
    set code [catch {bench::analyse_pair [file join $work singlecols_0.dat] [file join $work singlecols_180.dat] \
        [list [file join $work singlecols.log]] 250e6 80e-9 [bench::window 250e6] 1.2} message]
    bench::use_macro single
    list $code [string match "*no column*" $message]
} -result {1 1}

#-------------------------------------------------------------------------------
# Shared helpers
#-------------------------------------------------------------------------------

test table-widths {columns take the widest cell, and the heading has its own rule} -body {
    bench::table {A Name} {{1 xyz} {2222 {}}}
} -result "====  ====\nA     Name\n====  ====\n1     xyz\n2222\n====  ===="

test table-ragged {a row with a missing cell fails} -body {
    bench::table {A B} {{1 2} {3}}
} -returnCodes error -result {bench: a table row has 1 cells for 2 columns}

test fill-width {words fill lines of at most the width, later lines indented} -body {
    split [bench::fill "- aaa bbb ccc ddd" 9 "  "] \n
} -result {{- aaa bbb} {  ccc ddd}}

test header-lines {the header ends at the cells, and mismatch or a missing line fails} -body {
    set path [file join $work header.sp]
    bench::write_file $path "title\n.lib kit mos_tt\n.param vdd = 1.08\n.include cells.spice\nx1 a b c\n"
    set header [bench::run_header $path {{^\.lib\s} .lib} test]
    bench::write_file $path "title\n.lib kit mos_tt_mismatch\n.include cells.spice\n"
    set mismatch [catch {bench::run_header $path {} test} message]
    list [llength $header] [bench::header_value $header {^\.param\s+vdd\s*=\s*(\S+)} test] \
        $mismatch [llength [bench::run_header $path {} test allowed]] \
        [catch {bench::run_header $path {{^\.temp\s} .temp} test allowed}] \
        [catch {bench::run_header [file join $work none.sp] {} test}]
} -result {3 1.08 1 2 1 1}

test log-figure {a figure is read once it is a number, else the read fails} -body {
    set path [file join $work post.log]
    bench::write_file $path "rejection_db = 24.5\nloss_db = n/a\n"
    list [bench::log_figure $path rejection_db test] [catch {bench::log_figure $path loss_db test}] \
        [catch {bench::log_figure $path s11_db test}] [catch {bench::log_figure [file join $work none.log] loss_db test}]
} -result {24.5 1 1 1}

test read-file-missing {a missing file raises the message given} -body {
    bench::read_file [file join $work none.txt] "test: none.txt is missing"
} -returnCodes error -result {test: none.txt is missing}

cleanupTests
file delete -force $work
