#-------------------------------------------------------------------------------
# model.tcl  Runs of the real-number notch model
#-------------------------------------------------------------------------------

package provide dantrap::model 1.0
source [file join [file dirname [info script]] trim.tcl]

namespace eval model {
    variable source [file normalize [file join [file dirname [info script]] .. model notch_model.sv]]
    variable paths          8
    variable z0             50.0
    variable steps          2048
    variable settle         60e-9
    variable tone_peak      [measure::peak_for_dbm -20]
}

#-------------------------------------------------------------------------------
# Build and run
#-------------------------------------------------------------------------------

# Compiles the model into folder. Returns the path of the compiled model.
proc model::compile {folder} {
    variable source
    file mkdir $folder
    set compiled [file join $folder notch_model.vvp]
    if {[catch {exec iverilog -g2012 -o $compiled $source 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $compiled
}

# Parameters are a dict: fs, cin, cout and paths, a list of eight dicts with
# rsw, cap, ctop, start and width. Tones are {frequency settle window peak}.
proc model::write_params {path params tones} {
    variable paths
    variable z0
    variable steps
    if {[llength [dict get $params paths]] != $paths} {
        error "model: [llength [dict get $params paths]] paths, not $paths"
    }
    set channel [open $path w]
    puts $channel [format "%-8s %.9e" fs [dict get $params fs]]
    puts $channel [format "%-8s %.9e" source $z0]
    puts $channel [format "%-8s %.9e" load $z0]
    puts $channel [format "%-8s %.9e" cin [dict get $params cin]]
    puts $channel [format "%-8s %.9e" cout [dict get $params cout]]
    set count $steps
    if {[dict exists $params steps]} {
        set count [dict get $params steps]
    }
    puts $channel [format "%-8s %d" steps $count]
    set k 0
    foreach path [dict get $params paths] {
        puts $channel [format "path %d %.9e %.9e %.9e %.9e %.9e" $k \
            [dict get $path rsw] [dict get $path cap] [dict get $path ctop] \
            [dict get $path start] [dict get $path width]]
        incr k
    }
    set k 0
    foreach path [dict get $params paths] {
        if {[dict exists $path wave]} {
            puts $channel "wave $k [llength [dict get $path wave]] [join [lmap g [dict get $path wave] {format %.6e $g}] { }]"
        }
        incr k
    }
    foreach tone $tones {
        lassign $tone frequency settle window peak
        puts $channel [format "tone %.9e %.9e %.9e %.9e" $frequency $settle $window $peak]
    }
    close $channel
}

# Reads the model's phasor file. Returns a list of dicts with frequency, out,
# source and in, one for each tone, in the order simulated.
proc model::read_phasors {path count} {
    if {![file readable $path]} {
        error "model: no output file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set phasors {}
    set ended 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {$ended} {
            error "model: $path has lines after its end"
        }
        if {[lindex $fields 0] eq "end" && [llength $fields] == 1} {
            set ended 1
            continue
        }
        if {[lindex $fields 0] ne "tone" || [llength $fields] != 8} {
            error "model: $path has a garbled line: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "model: $path has '$value', which is no number"
            }
        }
        lassign $fields - frequency out_re out_im source_re source_im in_re in_im
        lappend phasors [dict create frequency $frequency out [list $out_re $out_im] \
            source [list $source_re $source_im] in [list $in_re $in_im]]
    }
    if {!$ended} {
        error "model: $path does not end, so the model stopped early"
    }
    if {[llength $phasors] != $count} {
        error "model: $path holds [llength $phasors] tones, not $count"
    }
    return $phasors
}

# Parameters of a parameter file, its tone lines left out
proc model::read_params {path} {
    variable paths
    if {![file readable $path]} {
        error "model: no parameter file $path"
    }
    set params [dict create]
    set list [lrepeat $paths {}]
    set waves [dict create]
    set lines [split [bench::read_file $path] "\n"]
    # wave lines follow the path lines, so they are read first
    set lines [concat [lsearch -all -inline -glob $lines {wave *}] [lsearch -all -inline -not -glob $lines {wave *}]]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [lindex $fields 0] eq "tone"} {
            continue
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "model: $path has '$value', which is no number"
            }
        }
        switch -- [lindex $fields 0] {
            path {
                if {[llength $fields] != 7} {
                    error "model: $path has a garbled path line: $line"
                }
                lassign $fields - k rsw cap ctop start width
                set entry [dict create rsw $rsw cap $cap ctop $ctop start $start width $width]
                if {[dict exists $waves $k]} {
                    dict set entry wave [dict get $waves $k]
                }
                lset list $k $entry
            }
            wave {
                lassign $fields - k count
                if {[llength $fields] != $count + 3} {
                    error "model: $path has a garbled wave line"
                }
                dict set waves $k [lrange $fields 3 end]
            }
            fs - cin - cout - steps {
                dict set params [lindex $fields 0] [lindex $fields 1]
            }
            source - load {}
            default {
                error "model: $path has an unknown setting: $line"
            }
        }
    }
    foreach key {fs cin cout} {
        if {![dict exists $params $key]} {
            error "model: $path sets no $key"
        }
    }
    if {[lsearch -exact $list {}] >= 0} {
        error "model: $path lacks a path"
    }
    dict set params paths $list
    return $params
}

# One run of the compiled model in folder
proc model::run {compiled folder params tones} {
    file mkdir $folder
    set params_path [file join $folder model_params.txt]
    set out_path [file join $folder model_phasors.txt]
    file delete -force $out_path
    write_params $params_path $params $tones
    if {[catch {exec vvp -n $compiled +params=$params_path +out=$out_path 2>@1} message]} {
        error "model: vvp failed: $message"
    }
    read_phasors $out_path [llength $tones]
}

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

# Whole cycles of a tone over about the given number of periods of fs. At fs
# itself this is two periods, the window of the transistor benches.
proc model::window {frequency fs {periods 2}} {
    set cycles [expr {max(1, round($periods * $frequency / $fs))}]
    expr {$cycles / double($frequency)}
}

proc model::tone {frequency fs {periods 2}} {
    variable settle
    variable tone_peak
    list $frequency $settle [window $frequency $fs $periods] $tone_peak
}

# S21 referred to a 50 ohm thru, from one tone's phasors
proc model::s21 {phasor} {
    measure::s21 [dict get $phasor out] [dict get $phasor source]
}

proc model::rejection_db {phasor} {
    measure::rejection_db [s21 $phasor]
}

#-------------------------------------------------------------------------------
# Ideal network
#-------------------------------------------------------------------------------

# Ideal switches of nearly zero resistance, no parasitics and exactly 1/8 duty
proc model::ideal_params {fs cap {rsw 1e-3}} {
    variable paths
    set period [expr {1.0 / $fs}]
    set list {}
    for {set k 0} {$k < $paths} {incr k} {
        lappend list [dict create rsw $rsw cap $cap ctop 0.0 \
            start [expr {$k * $period / $paths}] width [expr {$period / $paths}]]
    }
    dict create fs $fs cin 0.0 cout 0.0 paths $list
}

#-------------------------------------------------------------------------------
# Parameters from block runs
#-------------------------------------------------------------------------------

namespace eval model {
    variable core_deck   [file normalize [file join [file dirname [info script]] .. benches model_core.sp]]
    variable phase_deck  [file normalize [file join [file dirname [info script]] .. benches model_phase.sp]]
    variable wave_samples 2048

    # Settle of the phase-path run before its period is read. Each is a whole
    # number of periods, because the model's depths move by up to 0.1 dB with
    # the phase at which the period read starts, and the settle check compares
    # against a run of 40 ns at both fs.
    variable phase_settle [dict create \
        100e6   20n \
        250e6   20n]
}

proc model::phase_settle_of {fs} {
    variable phase_settle
    dict for {frequency value} $phase_settle {
        if {abs($frequency - $fs) < 1.0} {
            return $value
        }
    }
    error "model: no phase-path settle for fs = $fs"
}

# Capacitances and conductance tables of the core run in folder. Returns a
# dict with cin, cout, and for each path a dict of cap, ctop, ron and its
# table {gate_volts conductance ...}.
proc model::read_core {folder} {
    variable paths
    measure::check_log [file join $folder run.log]
    set log [bench::read_file [file join $folder run.log]]
    set dv [bench::deck_param [bench::read_file [file join $folder run.sp]] dv]
    set values [dict create]
    foreach name [list c_rf_in c_rf_out {*}[lmap k [lseq $paths] {list c_top$k c_path$k}]] {
        foreach single $name {
            if {![regexp -line "^$single = (\\S+)\\s*$" $log -> value]
                    || ![string is double -strict $value] || $value <= 0.0} {
                error "model: the core run printed no capacitance $single"
            }
            dict set values $single $value
        }
    }

    set table [measure::read_wrdata [file join $folder conductance.dat] v-sweep]
    set levels [dict get $table v-sweep]
    set list {}
    set total_cap 0.0
    for {set k 0} {$k < $paths} {incr k} {
        # leakage of an open switch can read a few pA negative
        set conductance [lmap current [bench::column $table i(vt$k)] {expr {max(0.0, $current / (2.0 * $dv))}}]
        set on [lindex $conductance end]
        if {$on <= 0.0} {
            error "model: switch $k does not conduct with its gate at [lindex $levels end] V"
        }
        set cap [dict get $values c_path$k]
        set total_cap [expr {$total_cap + $cap}]
        lappend list [dict create cap $cap ctop [expr {[dict get $values c_top$k] - $cap}] \
            ron [expr {1.0 / $on}] table [concat {*}[lmap v $levels g $conductance {list $v $g}]]]
    }
    dict create cin [dict get $values c_rf_in] \
        cout [expr {[dict get $values c_rf_out] - $total_cap}] paths $list
}

proc model::lseq {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

# Conductance at a gate level, from the table, held at its ends
proc model::conductance {table level} {
    if {$level <= [lindex $table 0]} {
        return [lindex $table 1]
    }
    foreach {v g} $table {
        if {$level <= $v} {
            return [expr {$gp + ($g - $gp) * ($level - $vp) / ($v - $vp)}]
        }
        set vp $v
        set gp $g
    }
    return $gp
}

# Effective duty, window centre and conductance waveform of each path from
# the gate waveforms of the phase run over one period from start. Returns a
# list of {duty centre wave}, centre in seconds after start and wave sampled
# evenly over the period from start.
proc model::read_phase {folder core fs start vdd} {
    variable paths
    variable wave_samples
    measure::check_log [file join $folder run.log]
    set data [measure::read_wrdata [file join $folder gates.dat]]
    set period [expr {1.0 / $fs}]
    set stop [expr {$start + $period}]
    set times [bench::column $data time]
    set gates [lmap k [lseq $paths] {bench::column $data v(xcore.g$k)}]
    if {[catch {measure::check_phases $times $gates [expr {0.5 * $vdd}]} message]} {
        bench::void $message
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "model: the gate waveforms do not cover $start to $stop"
    }

    set omega [expr {2.0 * acos(-1.0) / $period}]
    set windows {}
    for {set k 0} {$k < $paths} {incr k} {
        set path [lindex [dict get $core paths] $k]
        set table [dict get $path table]
        set sum 0.0
        set sum_cos 0.0
        set sum_sin 0.0
        set previous {}

        # The period's ends are interpolated, because a window that crosses
        # them otherwise loses up to one time step at each end
        foreach {t v} [measure::window_points $times [lindex $gates $k] $start $stop] {
            set g [conductance $table $v]
            set phase [expr {$omega * ($t - $start)}]
            set gc [expr {$g * cos($phase)}]
            set gs [expr {$g * sin($phase)}]
            if {$previous ne {}} {
                lassign $previous tp gp gcp gsp
                set dt [expr {$t - $tp}]
                set sum [expr {$sum + 0.5 * $dt * ($g + $gp)}]
                set sum_cos [expr {$sum_cos + 0.5 * $dt * ($gc + $gcp)}]
                set sum_sin [expr {$sum_sin + 0.5 * $dt * ($gs + $gsp)}]
            }
            set previous [list $t $g $gc $gs]
        }
        set duty [expr {$sum * [dict get $path ron] / $period}]
        if {$duty <= 0.0} {
            bench::void "switch $k never conducts"
        }
        set centre [expr {atan2($sum_sin, $sum_cos) / $omega}]
        if {$centre < 0.0} {
            set centre [expr {$centre + $period}]
        }
        lappend windows [list $duty $centre [sample_wave $times [lindex $gates $k] $table \
            $start $period $wave_samples]]
    }
    return $windows
}

# Conductance at count even instants over one period from start
proc model::sample_wave {times gate table start period count} {
    set wave {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set j 0} {$j < $count} {incr j} {
        set t [expr {$start + $j * $period / $count}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $gate $index]
        set v1 [lindex $gate [expr {$index + 1}]]
        set level [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        lappend wave [conductance $table $level]
    }
    return $wave
}

# Model parameters at one fs from the core figures and the path windows. The
# model follows each switch's sampled conductance. The rectangular window of
# the same effective duty and centre is kept beside it for the log, because
# at ss_cold and 250 MHz it made the notch 1.7 dB deeper than the transistors.
proc model::params {core windows fs} {
    set period [expr {1.0 / $fs}]
    set list {}
    foreach path [dict get $core paths] window $windows {
        lassign $window duty centre wave
        set width [expr {$duty * $period}]
        set start [expr {fmod($centre - 0.5 * $width + $period, $period)}]
        set entry [dict create rsw [dict get $path ron] cap [dict get $path cap] \
            ctop [dict get $path ctop] start $start width $width]
        if {$wave ne {}} {
            dict set entry wave $wave
        }
        lappend list $entry
    }
    dict create fs $fs cin [dict get $core cin] cout [dict get $core cout] paths $list
}

#-------------------------------------------------------------------------------
# Block runs at named conditions
#-------------------------------------------------------------------------------

namespace eval model {
    variable cores    [dict create]
    variable windows  [dict create]
    variable compiled {}
    variable printed  {}
}

proc model::core_name {conditions} {
    format %s_model_core $conditions
}

proc model::phase_name {conditions fs code} {
    format %s_model_phase_fs%d_code%02d $conditions [expr {int($fs / 1e6)}] $code
}

# Decks of the block runs that requests {conditions fs code} need and that
# were not made before, as {name deck_text}
proc model::block_decks {requests} {
    variable cores
    variable windows
    variable core_deck
    variable phase_deck
    set runs {}
    set names {}
    foreach request $requests {
        lassign $request conditions fs code
        set name [phase_name $conditions $fs $code]
        if {![dict exists $windows $name] && $name ni $names} {
            lappend names $name
            lappend runs [list $name [trim::deck $conditions \
                [dict create fs $fs code $code settle [phase_settle_of $fs]] $phase_deck]]
        }
    }
    foreach request $requests {
        set conditions [lindex $request 0]
        set name [core_name $conditions]
        if {![dict exists $cores $conditions] && $name ni $names} {
            lappend names $name
            lappend runs [list $name [trim::deck $conditions {} $core_deck]]
        }
    }
    return $runs
}

proc model::block_read {requests folders} {
    variable cores
    variable windows
    foreach request $requests {
        set conditions [lindex $request 0]
        if {![dict exists $cores $conditions]} {
            set name [core_name $conditions]
            if {[catch {read_core [dict get $folders $name]} figures options]} {
                trim::failed_run $name $figures $options
            }
            dict set cores $conditions $figures
        }
    }
    foreach request $requests {
        lassign $request conditions fs code
        set name [phase_name $conditions $fs $code]
        if {![dict exists $windows $name]} {
            if {[catch {
                read_phase [dict get $folders $name] [dict get $cores $conditions] $fs \
                    [bench::spice_number [phase_settle_of $fs]] [trim::vdd $conditions]
            } figures options]} {
                trim::failed_run $name $figures $options
            }
            dict set windows $name $figures
        }
    }
}

# Transistor main runs and block runs in one pool. Returns the transistor
# depth of each main request, by run name.
proc model::simulate {main_requests block_requests} {
    set runs [concat [trim::main_decks $main_requests] [block_decks $block_requests]]
    set folders [dict create]
    if {[llength $runs] > 0} {
        set folders [trim::simulate $runs]
    }
    set depths [dict create]
    foreach request $main_requests {
        lassign $request conditions kind fs code
        set name [trim::run_name $conditions $kind $fs $code]
        if {[catch {transistor_depth [dict get $folders $name] $fs} depth options]} {
            trim::failed_run $name $depth $options
        }
        dict set depths $name $depth
    }
    block_read $block_requests $folders
    return $depths
}

# Rejection at fs of one whole-circuit run, clock feedthrough removed. The
# phase order is not judged here, so that a circuit whose gates are wired
# wrong still gives a depth to compare with the model.
proc model::transistor_depth {folder fs} {
    measure::check_log [file join $folder run.log]
    set run0 [measure::read_wrdata [file join $folder phase0.dat]]
    set run180 [measure::read_wrdata [file join $folder phase180.dat]]
    set figures [bench::notch_figures $run0 $run180 $fs \
        [bench::spice_number [trim::settle_of $fs]] [bench::window $fs]]
    dict get $figures rejection
}

proc model::params_at {conditions fs code} {
    variable cores
    variable windows
    params [dict get $cores $conditions] [dict get $windows [phase_name $conditions $fs $code]] $fs
}

#-------------------------------------------------------------------------------
# Model figures
#-------------------------------------------------------------------------------

# Rejection at fs, loss and S11 at 1.5 fs of the model at one fs and code
proc model::figures {conditions fs code} {
    variable compiled
    set params [params_at $conditions $fs $code]
    set folder [file join [trim::env SIGNOFF_DIR] model \
        [format %s_fs%d_code%02d $conditions [expr {int($fs / 1e6)}] $code]]
    set pass [expr {1.5 * $fs}]
    lassign [run $compiled $folder $params [list [tone $fs $fs] [tone $pass $fs]]] at_fs at_pass
    dict create rejection [rejection_db $at_fs] \
        loss [measure::loss_db [s21 $at_pass]] \
        s11 [measure::s11_db [measure::s11 [dict get $at_pass in] [dict get $at_pass source]]] \
        params $params
}

# One trim step on the model: block runs of the code at the trim conditions,
# then the model at both fs
proc model::trim_step {code} {
    set requests [lmap fs $trim::fs_list {list trim $fs $code}]
    simulate {} $requests
    set at100 [figures trim 100e6 $code]
    set at250 [figures trim 250e6 $code]
    set step [dict create code $code \
        rejection_fs100 [dict get $at100 rejection] rejection_fs250 [dict get $at250 rejection] \
        loss_fs100 [dict get $at100 loss] loss_fs250 [dict get $at250 loss] \
        s11_fs250 [dict get $at250 s11]]
    trim::say_step $step
    return $step
}

# The model's smallest rejection at fs at the hot and cold conditions
proc model::trim_drift {code} {
    set requests {}
    foreach name {hot cold} {
        foreach fs $trim::fs_list {
            lappend requests [list $name $fs $code]
        }
    }
    simulate {} $requests
    set rejections {}
    set parts {}
    foreach name {hot cold} {
        set pair {}
        foreach fs $trim::fs_list {
            set rejection [dict get [figures $name $fs $code] rejection]
            lappend rejections $rejection
            lappend pair [format %.2f $rejection]
        }
        lappend parts "[join $pair { and }] dB at [trim::describe $name]"
    }
    set worst [measure::worst $rejections min]
    trim::say "guard: code $code reaches [join $parts {, }] (100 and 250 MHz), worst [format %.2f $worst] dB"
    return $worst
}

#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------

proc model::figure_names {mode} {
    if {$mode eq "trim"} {
        return {trim_code rsw_kept_ohm nd_kept_fs100 nd_kept_fs250 nf_fs100_db nf_fs250_db}
    }
    set names {depth_error_db}
    foreach tag {fs100 fs250} {
        lappend names model_depth_${tag}_db transistor_depth_${tag}_db nd_${tag}
    }
    lappend names rsw_ohm cap_pf ctop_pf cin_pf cout_pf
    return $names
}

# A figure on standard output, remembered so that a later failure prints
# only the figures not yet given
proc model::print {name format value} {
    variable printed
    puts [format "%s = $format" $name $value]
    flush stdout
    lappend printed $name
}

proc model::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# The agreement at the default code and the trim on the model are two benches,
# so that the planted neighbour-gate fault reruns the agreement alone
proc model::main {mode} {
    variable compiled
    if {$mode ni {agreement trim}} {
        error "model: mode must be agreement or trim, not '$mode'"
    }
    set trim::jobs_at_once [trim::pool_size]
    set trim::log [open [file join [trim::env SIGNOFF_DIR] model_$mode.log] w]
    trim::say "corner [trim::env SIGNOFF_CORNER], $trim::jobs_at_once runs at once"
    set compiled [compile [file join [trim::env SIGNOFF_DIR] model]]
    set own [trim::own_name]
    if {$mode eq "agreement"} {
        agreement $own
    } else {
        model_trim $own
    }
    close $trim::log
    set trim::log {}
}

# Model against transistors at the default code
proc model::agreement {own} {
    set code $trim::default_code
    set main {}
    set blocks {}
    foreach fs $trim::fs_list {
        lappend main [list $own step $fs $code -20]
        lappend blocks [list $own $fs $code]
    }
    trim::say "model and transistors at code $code, [trim::describe own]"
    set depths [simulate $main $blocks]

    set errors {}
    set figures {}
    foreach fs $trim::fs_list {
        set tag fs[expr {int($fs / 1e6)}]
        set transistor [dict get $depths [trim::run_name $own step $fs $code]]
        set model [figures $own $fs $code]
        set params [dict get $model params]
        set depth [dict get $model rejection]
        lappend errors [expr {abs($depth - $transistor)}]
        set nd [expr {[tcl::mathop::+ {*}[lmap path [dict get $params paths] {dict get $path width}]] * $fs}]
        trim::say [format "%s: model %.2f dB, transistors %.2f dB, N.D %.4f, windows (start/width, ps) %s" \
            $tag $depth $transistor $nd [join [lmap path [dict get $params paths] {
                format "%.1f/%.1f" [expr {1e12 * [dict get $path start]}] [expr {1e12 * [dict get $path width]}]
            }] { }]]
        lappend figures model_depth_${tag}_db $depth transistor_depth_${tag}_db $transistor nd_${tag} $nd
        write_params [file join [trim::env SIGNOFF_DIR] model_params_$tag.txt] $params {}
    }
    set paths [dict get $params paths]
    print depth_error_db %.3f [measure::worst $errors max]
    foreach {name value} $figures {
        print $name %.4f $value
    }
    print rsw_ohm %.3f [mean [lmap path $paths {dict get $path rsw}]]
    print cap_pf %.4f [expr {1e12 * [mean [lmap path $paths {dict get $path cap}]]}]
    print ctop_pf %.4f [expr {1e12 * [mean [lmap path $paths {dict get $path ctop}]]}]
    print cin_pf %.4f [expr {1e12 * [dict get $params cin]}]
    print cout_pf %.4f [expr {1e12 * [dict get $params cout]}]
}

proc model::model_trim {own} {
    # Production trim on the model
    lassign [trim::search model::trim_step model::trim_drift] kept steps
    if {$kept < 0} {
        bench::void "the model part fails trim"
    }
    print trim_code %d $kept

    # Noise figure estimate at the kept code
    # The trim and its guard have run the kept code at the trim, hot and cold
    # conditions, which are the three corners' own, so this simulates nothing
    # there and only a corner of other conditions gets new block runs. An
    # estimate that cannot be made prints its figures as failed and leaves
    # the figures above standing.
    set noise_names {rsw_kept_ohm nd_kept_fs100 nd_kept_fs250 nf_fs100_db nf_fs250_db}
    if {[catch {
        uplevel #0 [list source [file join $::root scripts noise.tcl]]
        simulate {} [lmap fs $trim::fs_list {list $own $fs $kept}]
        set inputs {}
        foreach fs $trim::fs_list {
            set paths [dict get [params_at $own $fs $kept] paths]
            set rsw [mean [lmap path $paths {dict get $path rsw}]]
            set nd [expr {[tcl::mathop::+ {*}[lmap path $paths {dict get $path width}]] * $fs}]
            dict set inputs $fs [list $rsw $nd]
        }
        print rsw_kept_ohm %.3f $rsw
        dict for {fs pair} $inputs {
            print nd_kept_fs[expr {int($fs / 1e6)}] %.4f [lindex $pair 1]
        }
        dict for {fs pair} $inputs {
            lassign $pair rsw nd
            set tag fs[expr {int($fs / 1e6)}]
            set nf [noise::figure_db $rsw $nd]
            trim::say [format "%s: code %d at %s, Rsw %.2f ohm, N.D %.4f, equation (12) NF %.2f dB and loss %.2f dB (estimate, tank as a short)" \
                $tag $kept [trim::describe own] $rsw $nd $nf [noise::loss_db $rsw $nd]]
            print nf_${tag}_db %.3f $nf
        }
    } message]} {
        trim::say "noise estimate failed: $message"
        foreach name $noise_names {
            if {$name ni $model::printed} {
                puts "$name = failed"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[catch {model::main $mode} message options]} {
        if {[bench::is_void $options] && $trim::log ne {}} {
            puts $trim::log "run void: $message"
        }
        bench::finish_failed model $message $options \
            [lmap name [model::figure_names $mode] {expr {$name in $model::printed ? [continue] : $name}}]
    }
}
