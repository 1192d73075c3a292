#-------------------------------------------------------------------------------
# test_gap_budget.tcl  Gap-budget netlist copies and arithmetic
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts gap_budget.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

set shaper_line {xsrc_a     nsw      nbias    vss      vss  sg13_lv_nmos  w=16u    l=0.25u  ng=8  $ area and overdrive}
set cell_text [join {
    ".subckt inverter in out vdd vss"
    "xmp  out  in  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1"
    "xmn  out  in  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1"
    ".ends inverter"
} "\n"]

#-------------------------------------------------------------------------------
# Numbers and device lines
#-------------------------------------------------------------------------------

test number-suffixes {scale suffixes of SPICE numbers} -body {
    list [near [gap::number 2u] 2e-6 1e-18] [near [gap::number 0.13u] 1.3e-7 1e-19] \
        [near [gap::number 3meg] 3e6 1e-6] [near [gap::number 1e-9] 1e-9 1e-21] \
        [near [gap::number 4n] 4e-9 1e-21] [near [gap::number 27.83U] 27.83e-6 1e-17]
} -result {1 1 1 1 1 1}

test number-garbled {a garbled number fails} -body {
    lmap text {2uu abc {} 1..3u u 2x} {fails {gap::number $text}}
} -result {1 1 1 1 1 1}

test device-parse {a shaper line with fingers and a comment} -body {
    set device [gap::parse_device $shaper_line]
    list [dict get $device name] [dict get $device gate] [dict get $device type] \
        [near [dict get $device w] 16e-6 1e-15] [near [dict get $device l] 0.25e-6 1e-15] [dict get $device ng]
} -result {xsrc_a nbias nmos 1 1 8}

test device-garbled {lines that are no MOS or lack a size fail} -body {
    list [fails {gap::parse_device {xcap_a ramp vss cap_cmim w=3.8u l=3.8u}}] \
        [fails {gap::parse_device {xmn out in vss vss sg13_lv_nmos w=1u ng=1}}] \
        [fails {gap::parse_device {xmn out in vss vss sg13_lv_nmos w=1u l=0.13u garbage}}] \
        [fails {gap::parse_device {xmn out in vss vss sg13_lv_nmos w=1q l=0.13u}}]
} -result {1 1 1 1}

#-------------------------------------------------------------------------------
# Perturbed copies
#-------------------------------------------------------------------------------

# The nMOS gate sits 10 mV below its net and the pMOS gate 10 mV above it
test perturb-threshold {the series source weakens either device} -body {
    set nmos [gap::perturbed_lines [gap::parse_device {xmn out in vss vss sg13_lv_nmos w=1u l=0.13u}] vt]
    set pmos [gap::perturbed_lines [gap::parse_device {xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u}] vt]
    list [lindex [lindex $nmos 0] 2] [lindex $nmos 1] [lindex [lindex $pmos 0] 2] [lindex $pmos 1]
} -result {gshift_xmn {vshift_xmn in gshift_xmn dc 0.01} gshift_xmp {vshift_xmp gshift_xmp in dc 0.01}}

test perturb-size {length 2 nm longer and width 4 nm wider} -body {
    set device [gap::parse_device $shaper_line]
    set longer [gap::parse_device [lindex [gap::perturbed_lines $device l] 0]]
    set wider [gap::parse_device [lindex [gap::perturbed_lines $device w] 0]]
    list [near [dict get $longer l] 0.252e-6 1e-15] [near [dict get $longer w] 16e-6 1e-15] \
        [near [dict get $wider w] 16.004e-6 1e-15] [near [dict get $wider l] 0.25e-6 1e-15] [dict get $wider ng]
} -result {1 1 1 1 8}

test perturb-unknown {an unknown perturbation fails} -body {
    fails {gap::perturbed_lines [gap::parse_device $shaper_line] temp}
} -result 1

test perturb-cell {only the named device changes} -body {
    set text [gap::perturb_cell $cell_text xmn w]
    set lines [split $text "\n"]
    list [llength $lines] [lindex $lines 1] [near [dict get [gap::device $text xmn] w] 1.004e-6 1e-15]
} -result {4 {xmp  out  in  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1} 1}

test perturb-cell-missing {a device missing or held twice fails} -body {
    set twice "$cell_text\nxmn  out  in  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1"
    list [fails {gap::perturb_cell $cell_text xmx vt}] [fails {gap::perturb_cell $twice xmn vt}]
} -result {1 1}

test rename-cell {a copy under its own name} -body {
    set lines [split [gap::rename_cell $cell_text inverter inverter_path3] "\n"]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt inverter_path3 in out vdd vss} {.ends inverter_path3}}

test rename-cell-missing {a text without the subcircuit fails} -body {
    fails {gap::rename_cell $cell_text buffer buffer_path1}
} -result 1

test shift-output {the DAC pin sits above its diode node} -body {
    set dac ".subckt trim_dac trim0 trim1 trim2 trim3 nbias vdd vss\nxdiode_s nbias nbias vss vss sg13_lv_nmos w=1.6u l=0.25u\n.ends trim_dac"
    set lines [split [gap::shift_output $dac] "\n"]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3]
} -result {{.subckt trim_dac trim0 trim1 trim2 trim3 nbias_pin vdd vss} {vshift_nbias nbias_pin nbias dc 0.01} {.ends trim_dac}}

test shift-output-missing {a DAC without its pin fails} -body {
    fails {gap::shift_output $cell_text}
} -result 1

#-------------------------------------------------------------------------------
# Kit figures
#-------------------------------------------------------------------------------

test kit-sigmas {the mismatch figures of both devices} -body {
    set sigmas [gap::kit_sigmas [file join $cases gap_mismatch.lib]]
    list [near [dict get $sigmas nmos delvto] 0.0039 1e-12] [near [dict get $sigmas pmos factuo] 0.0033 1e-12] \
        [near [dict get $sigmas pmos dw] 4e-9 1e-18] [near [dict get $sigmas nmos dl] 2e-9 1e-18]
} -result {1 1 1 1}

test kit-garbled {a garbled or missing figure or file fails} -body {
    list [fails {gap::kit_sigmas [file join $cases gap_mismatch_garbled.lib]}] \
        [fails {gap::kit_sigmas [file join $cases no_such.lib]}]
} -result {1 1}

# 1 um by 0.13 um: 3.9 mV / sqrt(0.13) and 0.5 % / sqrt(0.13)
test device-sigmas {sigmas of a small nMOS and a larger pMOS} -body {
    set sigmas [gap::kit_sigmas [file join $cases gap_mismatch.lib]]
    set small [gap::device_sigmas $sigmas nmos 1e-6 0.13e-6]
    set large [gap::device_sigmas $sigmas pmos 16e-6 0.25e-6]
    list [near [dict get $small vt] 10.817e-3 1e-6] [near [dict get $small factor] 1.3868e-2 1e-6] \
        [near [dict get $large vt] 1.1e-3 1e-7] [near [dict get $large w] 4e-9 1e-18] \
        [fails {gap::device_sigmas $sigmas nmos 0 1e-6}] [fails {gap::device_sigmas $sigmas hbt 1e-6 1e-6}]
} -result {1 1 1 1 1 1}

#-------------------------------------------------------------------------------
# Arithmetic
#-------------------------------------------------------------------------------

test rss-known {root sum of squares} -body {
    list [near [gap::rss {3 4}] 5 1e-12] [near [gap::rss {1 1 1 1}] 2 1e-12] [near [gap::rss {-2}] 2 1e-12]
} -result {1 1 1}

test rss-garbled {an empty or garbled list fails} -body {
    list [fails {gap::rss {}}] [fails {gap::rss {3 abc}}] [fails {gap::rss {3 NaN}}]
} -result {1 1 1}

test changes-sign {perturbed minus nominal} -body {
    lmap change [gap::changes {20e-12 18e-12} {20.5e-12 17e-12}] {format %.2f [expr {1e12 * $change}]}
} -result {0.50 -1.00}

test changes-garbled {lists of other lengths or garbled gaps fail} -body {
    list [fails {gap::changes {1 2} {1}}] [fails {gap::changes {} {}}] [fails {gap::changes {1 x} {1 2}}]
} -result {1 1 1}

# 1 ps for 10 mV at a 5 mV sigma is 0.5 ps. The factor's 1 % on 1 um is a
# 10 nm width change, 2.5 times the 4 nm step.
test terms-scaled {each draw scaled from its run step} -body {
    set sigmas [dict create vt 5e-3 factor 0.01 l 2e-9 w 4e-9]
    set changes [dict create vt {1e-12 -2e-12} l {0.3e-12 0} w {0.2e-12 0.1e-12}]
    set terms [gap::terms $changes $sigmas 1e-6]
    lmap term {vt factor l w} {lmap value [dict get $terms $term] {format %.3f [expr {1e12 * $value}]}}
} -result {{0.500 -1.000} {0.500 0.250} {0.300 0.000} {0.200 0.100}}

test terms-missing {a device without one of its runs fails} -body {
    fails {gap::terms [dict create vt {0 0} l {0 0}] [dict create vt 1 factor 1 l 1 w 1] 1e-6}
} -result 1

# Eight copies stand for each gap once, four for every second gap
test share-copies {share over the eight gaps} -body {
    set terms [dict create vt {3e-12 0} factor {0 0} l {0 4e-12} w {0 0}]
    list [near [gap::share $terms 8] 5e-12 1e-18] [near [gap::share $terms 4] [expr {5e-12 / sqrt(2)}] 1e-18] \
        [near [gap::share $terms 1] [expr {5e-12 / sqrt(8)}] 1e-18]
} -result {1 1 1}

test largest-orders {largest magnitude wherever it stands} -body {
    list [gap::largest {1 -3 2}] [gap::largest {-3 1 2}] [gap::largest {2 1 -3}] [gap::largest {2 -2}] \
        [gap::largest {0.1 0.2}] [gap::largest {0.2 0.1}]
} -result {1 0 2 0 1 0}

test largest-garbled {an empty or garbled list fails} -body {
    list [fails {gap::largest {}}] [fails {gap::largest {1 x}}]
} -result {1 1}

test ranked-orders {falling share in either order given} -body {
    set a [dict create name a share 2e-12]
    set b [dict create name b share 1e-12]
    set c [dict create name c share 3e-12]
    list [lmap row [gap::ranked [list $a $b $c]] {dict get $row name}] \
        [lmap row [gap::ranked [list $c $b $a]] {dict get $row name}]
} -result {{c a b} {c a b}}

test ranked-garbled {a row without a share fails} -body {
    fails {gap::ranked [list [dict create name a share 1] [dict create name b]]}
} -result 1

test owned-gaps {gap pairs of paths and stages} -body {
    list [gap::owned_gaps path 1] [gap::owned_gaps path 0] [gap::owned_gaps stage 2] [fails {gap::owned_gaps dac 0}]
} -result {{0 1} {7 0} {2 6} 1}

test groups-places {items spread over the places, the last run short} -body {
    set runs [gap::groups [lmap name {a b c d e f g} {dict create name $name}] {1 3 5}]
    list [llength $runs] [lmap run $runs {lmap item $run {dict get $item where}}]
} -result {3 {{1 3 5} {1 3 5} 1}}

#-------------------------------------------------------------------------------
# Waveforms and logs
#-------------------------------------------------------------------------------

# A 0 to 1 V edge over 100 ps is 10 V/ns at its middle, and an edge that
# crosses at the time asked counts
test slew-known {slew and sense of the last crossing before a time} -body {
    set times  {0 100e-12 200e-12 300e-12 400e-12 500e-12}
    set values {0 0       1       1       0       0}
    lassign [gap::slew_before $times $values 0.5 250e-12] rise sense_rise
    lassign [gap::slew_before $times $values 0.5 450e-12] fall sense_fall
    lassign [gap::slew_before $times $values 0.5 350e-12] own sense_own
    lassign [gap::slew_before $times $values 0.5 349e-12] early sense_early
    list [near $rise 1e10 1] $sense_rise [near $fall 1e10 1] $sense_fall $sense_own $sense_early \
        [fails {gap::slew_before $times $values 0.5 50e-12}]
} -result {1 rise 1 fall fall rise 1}

# Eight gates of one 4 ns period, each high for 500 ps less the 10 ps gap
# and the rise of gate 4 5 ps late, written with 1 ps edges
proc write_gates {path {columns 8}} {
    set period 4e-9
    set slot 0.5e-9
    set times {}
    for {set t 0} {$t <= 9e-9} {set t [expr {$t + 1e-12}]} {
        lappend times $t
    }
    set channel [open $path w]
    puts $channel "time [join [lmap k [lrange {0 1 2 3 4 5 6 7} 0 [expr {$columns - 1}]] {format v(xcore.g%d) $k}] { }]"
    foreach t $times {
        set row [list [format %.6e $t]]
        for {set k 0} {$k < $columns} {incr k} {
            set phase [expr {fmod($t - $k * $slot + 2 * $period, $period)}]
            set rise [expr {$k == 4 ? 15e-12 : 10e-12}]
            lappend row [expr {$phase >= $rise && $phase < $slot ? 1.0 : 0.0}]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

test read-gaps-known {gaps of a known pattern over two periods} -body {
    set path [makeFile {} gap_gates.dat]
    write_gates $path
    set gaps [gap::read_gaps $path 250e6 0.7e-9 2 1.0]
    lmap period $gaps {lmap value $period {format %.1f [expr {1e12 * $value}]}}
} -result {{10.0 10.0 10.0 15.0 10.0 10.0 10.0 10.0} {10.0 10.0 10.0 15.0 10.0 10.0 10.0 10.0}}

test read-gaps-missing {a file without every gate fails} -body {
    set path [makeFile {} gap_gates_short.dat]
    write_gates $path 7
    list [fails {gap::read_gaps $path 250e6 0.7e-9 1 1.0}] [fails {gap::read_gaps [file join $cases no_such.dat] 250e6 0 1 1.0}]
} -result {1 1}

test read-bias {nbias of each copy, nbias_1 apart from nbias_10} -body {
    lmap value [gap::read_bias [file join $cases gap_bias.log] 2] {format %.4f $value}
} -result {0.5186 0.5281}

test read-bias-garbled {a garbled, doubled or missing voltage fails} -body {
    list [fails {gap::read_bias [file join $cases gap_bias_garbled.log] 2}] \
        [fails {gap::read_bias [file join $cases gap_bias_twice.log] 2}] \
        [fails {gap::read_bias [file join $cases gap_bias.log] 3}] \
        [fails {gap::read_bias [file join $cases no_such.log] 1}]
} -result {1 1 1 1}

test corner-header {a header with mismatch or without its cells fails} -body {
    set good [makeFile ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\nv1 a 0 1" run_good.sp]
    set mismatch [makeFile ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n.param vdd=1.2\n.include cells.spice" run_mismatch.sp]
    set bare [makeFile ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2" run_bare.sp]
    set header [gap::corner_header $good]
    list [llength $header] [gap::header_vdd $header] [fails {gap::corner_header $mismatch}] [fails {gap::corner_header $bare}]
} -result {3 1.2 1 1}

cleanupTests
