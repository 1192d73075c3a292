#-------------------------------------------------------------------------------
# noise_runs.tcl  Noise testbenches and estimates at three corners
#-------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts noise.tcl]

set config       signoff/dantrap.toml
set out          [file join $root build noise]
set corners      {tt ss_cold ff_hot}
set decks        {noise noise_clock noise_divider noise_shaper noise_driver}
set jobs_at_once 2
set tone_dbm     -10

# Ideal depth of the eight-path notch, which gives the largest capacitor step
set depth_db     26.0

# Stages of one leading edge, from clk8 to the switch gate, by deck
set stages [dict create \
    noise_clock   {clock} \
    noise_divider {divider} \
    noise_shaper  {shaper} \
    noise_driver  {driver last}]

# Devices of each part in the one-path testbench
set parts [dict create \
    source  {^onoise_rrf$} \
    load    {^onoise_rload$} \
    switch  {^onoise_n\.xcore\.xsw0\.} \
    feed    {^onoise_n\.xbias\.}]

# A testbench reading of 4kTR within this band counts as a confirmation
set agree_low    0.8
set agree_high   1.25

set results  {}
set failures {}

proc record {corner figure value unit made_by} {
    global results
    lappend results [list $corner $figure $value $unit $made_by]
}

proc failed {corner what message} {
    global failures
    lappend failures "$corner $what: $message"
    record $corner $what failed - $message
}

#-------------------------------------------------------------------------------
# Corner headers from signoff
#-------------------------------------------------------------------------------

# The driver testbench is short. Its run folder holds the corner's models,
# supply and temperature as signoff writes them, and its switch figures.
proc signoff_runs {} {
    global root config corners out
    set folder [file join $out signoff]
    set status [catch {
        exec sh -c "cd '$root' && signoff sim $config driver --corner [join $corners ,] -j 2 --out '$folder'" \
            >[file join $out signoff.log] 2>@1
    }]
    puts "signoff sim driver: exit [expr {$status ? {non-zero} : 0}], log in build/noise/signoff.log"
    return $folder
}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

proc cpu_seconds {folder} {
    set path [file join $folder cpu.txt]
    if {![file readable $path]} {
        return "?"
    }
    string trim [bench::read_file $path]
}

#-------------------------------------------------------------------------------
# One-path noise testbench
#-------------------------------------------------------------------------------

proc one_path {corner folder celsius} {
    global parts agree_low agree_high failures
    set log [file join $folder run.log]
    measure::check_log $log
    set names {ron_ohm bias_v}
    foreach tag {fs100 fs250} {
        lappend names transfer_vrf_$tag transfer_iswitch_$tag transfer_ifeed_$tag conductance_feed_$tag
    }
    set figures [noise::read_figures $log $names]
    set columns [noise::read_parts [file join $folder noise_parts.dat]]
    set frequencies [dict get $columns frequency]
    if {[llength $frequencies] != 2} {
        error "noise_parts.dat holds [llength $frequencies] frequencies, not 2"
    }
    set total [dict get $columns onoise_spectrum]
    set sums [dict create]
    dict for {name pattern} $parts {
        dict set sums $name [noise::part $columns $pattern]
    }

    set ron [dict get $figures ron_ohm]
    record $corner switch_ron_ohm [format %.2f $ron] ohm "noise.sp, schematic"
    foreach tag {fs100 fs250} index {0 1} {
        set checks [dict create \
            source [list [dict get $figures transfer_vrf_$tag] [expr {1.0 / 50.0}] 1] \
            switch [list [dict get $figures transfer_iswitch_$tag] [expr {1.0 / $ron}] 0] \
            feed   [list [dict get $figures transfer_ifeed_$tag] [dict get $figures conductance_feed_$tag] 0]]
        dict for {name check} $checks {
            lassign $check transfer conductance voltage
            set part [lindex [dict get $sums $name] $index]
            # The source's transfer is from its open-circuit voltage, so its
            # noise voltage is referred through 50 ohm.
            if {$voltage} {
                set transfer [expr {$transfer * 50.0}]
            }
            set ratio [noise::thermal_ratio $part $transfer $conductance $celsius]
            set verdict [expr {$ratio >= $agree_low && $ratio <= $agree_high ? "agrees" : "disagrees"}]
            record $corner ${name}_to_4kTR_$tag [format %.3f $ratio] - "noise.sp at 1.5 fs, $verdict"
            if {$verdict ne "agrees"} {
                lappend failures "$corner $name at 1.5 fs ($tag): .noise reads [format %.3f $ratio] of 4kTR"
            }
        }
        set source [lindex [dict get $sums source] $index]
        set load [lindex [dict get $sums load] $index]
        set figure [expr {10.0 * log10(([lindex $total $index] - $load) / $source)}]
        record $corner one_path_nf_$tag [format %.2f $figure] dB "noise.sp at 1.5 fs, time-invariant"
    }
}

#-------------------------------------------------------------------------------
# Phase-path jitter and the transmitter
#-------------------------------------------------------------------------------

# The densities count only if the operating point holds each output at half
# the supply, where the slew is taken
proc stage_jitters {corner folders} {
    global stages
    set half [expr {0.5 * [dict get $folders vdd]}]
    set jitters {}
    dict for {deck names} $stages {
        set folder [dict get $folders $deck]
        set log [file join $folder run.log]
        measure::check_log $log
        foreach name $names {
            set figures [noise::read_figures $log [list slew_$name swing_$name held_$name]]
            if {abs([dict get $figures held_$name] - $half) > 0.01} {
                error "$deck.sp holds $name at [dict get $figures held_$name] V, not $half V"
            }
            set density [measure::read_wrdata [file join $folder density_$name.dat] frequency]
            set jitter [noise::stage_jitter [dict get $density frequency] \
                [dict get $density onoise_spectrum] [dict get $figures slew_$name] [dict get $figures swing_$name]]
            record $corner jitter_${name}_fs [format %.1f [expr {1e15 * $jitter}]] fs "$deck.sp, schematic"
            record $corner slew_${name}_v_per_ns [format %.2f [expr {1e-9 * [dict get $figures slew_$name]}]] V/ns "$deck.sp, schematic"
            lappend jitters $jitter
        }
    }
    return [noise::quadrature $jitters]
}

# Equation (12) and the transmitter-on estimate from the driver testbench's
# switch figures at the corner
proc estimates {corner driver_log jitter} {
    global tone_dbm depth_db
    set figures [noise::read_figures $driver_log {ron_ohm nd_fs100 nd_fs250}]
    set rsw [dict get $figures ron_ohm]
    set step [noise::capacitor_step [noise::source_peak $tone_dbm] $depth_db]
    record $corner capacitor_step_v [format %.4f $step] V "tone at -10 dBm, ideal depth"
    record $corner jitter_edge_fs [format %.1f [expr {1e15 * $jitter}]] fs "stages in quadrature"
    foreach tag {fs100 fs250} fs {100e6 250e6} {
        set nd [dict get $figures nd_$tag]
        set factor [noise::factor $rsw $nd]
        set gain [noise::gain $rsw $nd]
        set pulse_gain [expr {50.0 / (100.0 + $rsw)}]
        set density [noise::handover_density $step $jitter $fs $pulse_gain]
        set multiple [noise::source_multiple $density $gain]
        record $corner nf_eq12_$tag [format %.2f [expr {10.0 * log10($factor)}]] dB \
            "equation (12), driver.sp Rsw [format %.2f $rsw] ohm, N.D [format %.4f $nd]"
        record $corner handover_to_source_$tag [format %.3f $multiple] - "transmitter at fs, estimate"
        record $corner nf_transmitter_$tag [format %.2f [expr {10.0 * log10($factor + $multiple)}]] dB \
            "equation (12) plus handover noise, estimate"
    }
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

file mkdir $out
set signoff_folder [signoff_runs]
set spiceinit [file join $signoff_folder spice .spiceinit]

# Decks of every corner, run in one pool
set runs [dict create]
foreach corner $corners {
    set path [file join $signoff_folder spec driver $corner run.sp]
    set required {{^\.lib\s} ".lib" {^\.temp\s} ".temp" {^\.param\s+vdd\s*=} ".param vdd"}
    if {[catch {bench::run_header $path $required noise allowed} header]} {
        failed $corner header $header
        continue
    }
    if {![file readable $spiceinit]} {
        failed $corner header "no .spiceinit at $spiceinit"
        continue
    }
    foreach deck $decks {
        set folder [file join $out $corner $deck]
        bench::write_deck $folder [file join $root benches $deck.sp] $header $root
        dict set runs $corner $deck $folder
    }
    dict set runs $corner celsius [bench::header_value $header {^\.temp\s+(\S+)} noise]
    dict set runs $corner vdd [bench::header_value $header {^\.param\s+vdd\s*=\s*(\S+)} noise]
}
set folders {}
dict for {corner entry} $runs {
    foreach deck $decks {
        lappend folders [dict get $entry $deck]
    }
}
bench::run_pool $folders -jobs $jobs_at_once -spiceinit $spiceinit -timed 1 -tool noise -crashed crashed

dict for {corner entry} $runs {
    foreach deck $decks {
        set folder [dict get $entry $deck]
        record $corner cpu_$deck [cpu_seconds $folder] s "CPU seconds, one thread"
        if {$folder in $crashed} {
            failed $corner $deck "ngspice exited non-zero, see [file join $folder run.log]"
        }
    }
    if {[catch {one_path $corner [dict get $entry noise] [dict get $entry celsius]} message]} {
        failed $corner noise.sp $message
    }
    if {[catch {stage_jitters $corner $entry} jitter]} {
        failed $corner jitter $jitter
        continue
    }
    set driver_log [file join $signoff_folder spec driver $corner run.log]
    if {[catch {estimates $corner $driver_log $jitter} message]} {
        failed $corner estimates $message
    }
}

#-------------------------------------------------------------------------------
# Results
#-------------------------------------------------------------------------------

set lines [list "Noise estimates of the notch, written by make noise" \
    "Schematic cells; equation (12) and the transmitter-on figures are estimates." ""]
lappend lines [format "%-8s %-30s %12s %-6s %s" corner figure value unit "made by"]
foreach row $results {
    lassign $row corner figure value unit made_by
    lappend lines [format "%-8s %-30s %12s %-6s %s" $corner $figure $value $unit $made_by]
}
lappend lines ""
if {[llength $failures] == 0} {
    lappend lines "every run finished and every testbench reading agrees with 4kTR"
} else {
    lappend lines "failed:" {*}[lmap failure $failures {format "  %s" $failure}]
}
bench::write_file [file join $out results.txt] "[join $lines \n]\n"
puts [join $lines "\n"]
exit [expr {[llength $failures] > 0}]
