#-------------------------------------------------------------------------------
# bench.tcl  Figures of one whole-circuit notch run
#-------------------------------------------------------------------------------

package provide dantrap::bench 1.0
source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable gates {v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
                    v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)}
    # A filter whose switches never close looks like a deep notch
    variable loss_void_db 6.0
    # Periods of fs over which the phase order is checked
    variable phase_periods 4

    # Waveform columns of each macro. The differential decks write the
    # differences of their lines, and the port's common mode for leakage.
    variable macros [dict create \
        single  {out v(rf_out) source v(src) port v(port) supply i(vsupply)} \
        diff    {out out_d source src_d port port_d common port_c supply i(vsupply) second 2.0}]
    variable macro single
}

# Selects the macro whose runs are read
proc bench::use_macro {name} {
    variable macros
    variable macro
    if {![dict exists $macros $name]} {
        error "bench: no macro named '$name'"
    }
    set macro $name
}

proc bench::has_signal {role} {
    variable macros
    variable macro
    dict exists $macros $macro $role
}

# Column name of a signal of the selected macro
proc bench::signal {role} {
    variable macros
    variable macro
    if {![dict exists $macros $macro $role]} {
        error "bench: the $macro macro has no $role signal"
    }
    dict get $macros $macro $role
}

# Coherent window of the fs and 1.5 fs tones, which holds fs/2 too
proc bench::window {fs} {
    expr {2.0 / $fs}
}

proc bench::column {data name} {
    if {![dict exists $data $name]} {
        error "bench: the waveform file has no column $name"
    }
    dict get $data $name
}

# Raised when the circuit itself fails to do what is measured, so the run is
# void with a failed figure; any other error means the run could not be read
proc bench::void {reason} {
    return -code error -errorcode {DANTRAP VOID} "bench: $reason"
}

proc bench::is_void {options} {
    expr {[lrange [dict get $options -errorcode] 0 1] eq {DANTRAP VOID}}
}

# Ends a post script whose analysis failed: a run the circuit voided prints
# its figures as failed, and any other failure exits non-zero
proc bench::finish_failed {tool message options names} {
    if {![is_void $options]} {
        if {![string match "$tool: *" $message]} {
            set message "$tool: $message"
        }
        puts stderr $message
        exit 1
    }
    puts stderr "$tool: run void: $message"
    foreach name $names {
        puts "$name = failed"
    }
    exit 0
}

# Times and the eight gate waveforms between low and high, by default those of
# the notch bench's gates
proc bench::gate_waves {data low high {names {}}} {
    variable gates
    if {$names eq {}} {
        set names $gates
    }
    set times {}
    set waves [lrepeat [llength $names] {}]
    set columns [lmap gate $names {column $data $gate}]
    set index 0
    foreach t [column $data time] {
        if {$t >= $low && $t <= $high} {
            lappend times $t
            for {set g 0} {$g < [llength $names]} {incr g} {
                lset waves $g end+1 [lindex $columns $g $index]
            }
        }
        incr index
    }
    list $times $waves
}

# The eight phases must run one-hot in order, checked over the first periods
# of the window
proc bench::check_phases {data fs start vdd} {
    variable phase_periods
    lassign [gate_waves $data $start [expr {$start + $phase_periods / $fs}]] times waves
    if {[catch {measure::check_phases $times $waves [expr {0.5 * $vdd}]} result]} {
        void $result
    }
    return $result
}

# Gaps of the eight handovers in the first period of the window, in seconds
proc bench::handover_gaps {data fs start vdd} {
    set period [expr {1.0 / $fs}]
    lassign [gate_waves $data [expr {$start - 0.125 * $period}] \
                 [expr {$start + 1.125 * $period}]] times waves
    if {[catch {measure::handover_gaps $times $waves [expr {0.5 * $vdd}] $start \
                    [expr {$start + $period}]} result]} {
        void $result
    }
    return $result
}

proc bench::phasor {data name frequency start window} {
    measure::tone [column $data time] [column $data $name] $frequency $start \
        [expr {$start + $window}]
}

# Run with the tone at fs at 0 and 180 degrees beside a passband tone at
# 1.5 fs. Returns rejection at fs, loss and S11 at 1.5 fs, the harmonic-mixing
# images of the passband tone at 0.5 fs and 2.5 fs, the supply power and the
# handover gaps of the 0-degree run.
# Rejection at fs and loss at 1.5 fs of a pair of runs with the fs tone at 0
# and 180 degrees, with the output and source phasors at 1.5 fs. A loss over
# the void limit means the switches never close, and voids the run.
proc bench::notch_figures {run0 run180 fs start window} {
    variable loss_void_db

    # Rejection at fs, clock feedthrough removed
    set out [measure::residue [phasor $run0 [signal out] $fs $start $window] \
                              [phasor $run180 [signal out] $fs $start $window]]
    set source [measure::residue [phasor $run0 [signal source] $fs $start $window] \
                                 [phasor $run180 [signal source] $fs $start $window]]
    set rejection [measure::rejection_db [measure::s21 $out $source]]

    # Passband at 1.5 fs, the same in both runs
    set pass [expr {1.5 * $fs}]
    set out [measure::cscale [measure::cadd [phasor $run0 [signal out] $pass $start $window] \
                                            [phasor $run180 [signal out] $pass $start $window]] 0.5]
    set source [measure::cscale [measure::cadd [phasor $run0 [signal source] $pass $start $window] \
                                               [phasor $run180 [signal source] $pass $start $window]] 0.5]
    set loss [measure::loss_db [measure::s21 $out $source]]
    if {$loss > $loss_void_db} {
        void "loss at 1.5 fs is [format %.2f $loss] dB, over $loss_void_db dB, so the switches do not close"
    }
    dict create rejection $rejection loss $loss pass_out $out pass_source $source
}

proc bench::analyse_pair {file0 file180 logs fs start window vdd} {
    lassign [read_runs $logs $file0 $file180] run0 run180
    set edges [check_phases $run0 $fs $start $vdd]
    check_phases $run180 $fs $start $vdd
    set gaps [handover_gaps $run0 $fs $start $vdd]

    set main [notch_figures $run0 $run180 $fs $start $window]
    set rejection [dict get $main rejection]
    set loss [dict get $main loss]
    set out [dict get $main pass_out]
    set source [dict get $main pass_source]
    set pass [expr {1.5 * $fs}]
    set port [measure::cscale [measure::cadd [phasor $run0 [signal port] $pass $start $window] \
                                             [phasor $run180 [signal port] $pass $start $window]] 0.5]
    set s11 [measure::s11_db [measure::s11 $port $source]]

    # The differential runs carry a second passband tone at 2 fs, where the
    # single-ended notch has its next notch
    set second {}
    if {[has_signal second]} {
        set frequency [expr {[signal second] * $fs}]
        set second [measure::loss_db [measure::s21 \
            [measure::cscale [measure::cadd [phasor $run0 [signal out] $frequency $start $window] \
                                            [phasor $run180 [signal out] $frequency $start $window]] 0.5] \
            [measure::cscale [measure::cadd [phasor $run0 [signal source] $frequency $start $window] \
                                            [phasor $run180 [signal source] $frequency $start $window]] 0.5]]]
    }

    # Images of the passband tone, relative to it at the output
    set carrier [measure::cabs $out]
    set images {}
    foreach multiple {0.5 2.5} {
        set image [measure::cscale [measure::cadd \
            [phasor $run0 [signal out] [expr {$multiple * $fs}] $start $window] \
            [phasor $run180 [signal out] [expr {$multiple * $fs}] $start $window]] 0.5]
        lappend images [measure::db [expr {[measure::cabs $image] / $carrier}]]
    }

    set current [measure::mean [column $run0 time] [column $run0 [signal supply]] $start [expr {$start + $window}]]
    set power [expr {-1e3 * $vdd * $current}]

    dict create rejection $rejection loss $loss s11 $s11 \
        image_low [lindex $images 0] image_high [lindex $images 1] \
        power_mw $power edges $edges gaps $gaps loss_second $second
}

# Run with one tone off the notch at 0 and 180 degrees. The window holds whole
# cycles of that tone only, which is enough because everything that does not
# change sign with it (clock spurs, the passband tone) cancels in the residue.
proc bench::analyse_offset {file0 file180 logs frequency fs start window vdd} {
    lassign [read_runs $logs $file0 $file180] run0 run180
    check_phases $run0 $fs $start $vdd
    set out [measure::residue [phasor $run0 [signal out] $frequency $start $window] \
                              [phasor $run180 [signal out] $frequency $start $window]]
    set source [measure::residue [phasor $run0 [signal source] $frequency $start $window] \
                                 [phasor $run180 [signal source] $frequency $start $window]]
    measure::rejection_db [measure::s21 $out $source]
}

# Whole cycles of a tone nearest to two periods of fs
proc bench::offset_window {frequency fs} {
    set cycles [expr {max(1, round(2.0 * $frequency / $fs))}]
    expr {$cycles / $frequency}
}

#-------------------------------------------------------------------------------
# Start-up
#-------------------------------------------------------------------------------

# One run from reset through the rise of ready, with the gates named in gates
# and their levels in bypass in pattern (1 closed, 0 open, every gate closed
# when empty). Returns the delay from the release of rst_n to ready, the
# bypass errors (gates that leave their level before ready, or do not start
# switching within the period after it) and the order errors (1 when the
# phases do not run one-hot in order over the periods that follow).
proc bench::analyse_startup {data fs vdd gates {pattern {}}} {
    variable phase_periods
    if {$pattern eq {}} {
        set pattern [lrepeat [llength $gates] 1]
    }
    if {[llength $pattern] != [llength $gates]} {
        error "bench: a bypass pattern of [llength $pattern] levels for [llength $gates] gates"
    }
    foreach level $pattern {
        if {$level ni {0 1}} {
            error "bench: bypass level '$level' is neither 0 nor 1"
        }
    }
    set threshold [expr {0.5 * $vdd}]
    set period [expr {1.0 / $fs}]
    set times [column $data time]

    set releases [measure::crossings $times [column $data v(rst_n)] $threshold rise]
    if {[llength $releases] != 1} {
        error "bench: rst_n rises [llength $releases] times, not once"
    }
    set release [lindex $releases 0]
    set rises [measure::crossings $times [column $data v(ready)] $threshold rise]
    set falls [measure::crossings $times [column $data v(ready)] $threshold fall]
    if {[llength $rises] == 0} {
        void "ready never rises"
    }
    if {[llength $rises] > 1 || [llength $falls] > 0} {
        void "ready rises [llength $rises] times and falls [llength $falls] times, not once and never"
    }
    set ready [lindex $rises 0]
    if {$ready < $release} {
        void "ready rises before rst_n is released"
    }
    set start [expr {$ready + $period}]
    set stop [expr {$start + $phase_periods * $period}]
    if {[lindex $times end] < $stop} {
        void "the run ends before [format %.4g $stop] s, so the phases after ready are not seen"
    }

    # Every switch at its bypass level until ready, every one released within
    # a period. A gate held open in bypass first closes in its own slot,
    # which comes up to a period after the held-closed gates open, so its
    # period counts from the first of those.
    set opened $ready
    foreach gate $gates level $pattern {
        if {$level} {
            foreach t [measure::crossings $times [column $data $gate] $threshold fall] {
                if {$t >= $ready} {
                    set opened [expr {$opened == $ready ? $t : min($opened, $t)}]
                    break
                }
            }
        }
    }
    set bypass_errors 0
    foreach gate $gates level $pattern {
        set values [column $data $gate]
        if {([lindex $values 0] >= $threshold) != $level} {
            incr bypass_errors
        }
        set leave [expr {$level ? "fall" : "rise"}]
        set by [expr {$level ? $start : $opened + $period}]
        set released 0
        foreach t [measure::crossings $times $values $threshold $leave] {
            if {$t < $ready} {
                incr bypass_errors
            } elseif {$t <= $by} {
                set released 1
            }
        }
        if {!$released} {
            incr bypass_errors
        }
    }

    lassign [gate_waves $data $start $stop $gates] window_times waves
    if {[catch {measure::check_phases $window_times $waves $threshold} result]} {
        puts stderr "bench: after ready, $result"
        set order_errors 1
    } else {
        set order_errors 0
    }

    dict create release $release ready $ready delay [expr {$ready - $release}] \
        bypass_errors $bypass_errors order_errors $order_errors
}

namespace eval bench {
    # Wait from the release of rst_n to the loss window. The bypass loop,
    # 100 ohm and 56 pF a line (5.6 ns), settles from the tone's start by then.
    variable bypass_settle 20e-9
}

# Loss window in bypass as {start length}, from the settling time after the
# release of rst_n to a period before ready, which rises as bypass falls. The
# length is whole pairs of fs periods, so it holds whole cycles of 1.5 fs.
proc bench::bypass_window {fs release ready} {
    variable bypass_settle
    set period [expr {1.0 / $fs}]
    set start [expr {$release + $bypass_settle}]
    set pairs [expr {int(floor(($ready - $period - $start) / (2.0 * $period) + 1e-9))}]
    if {$pairs < 1} {
        void [format "no two periods of fs fit in bypass between %.4g s and %.4g s, a period before ready" \
                  $start [expr {$ready - $period}]]
    }
    list $start [expr {2.0 * $pairs * $period}]
}

# -S21 at 1.5 fs in bypass in dB, with the start and length of its window
proc bench::bypass_loss {data fs release ready} {
    lassign [bypass_window $fs $release $ready] start window
    set pass [expr {1.5 * $fs}]
    set loss [measure::loss_db [measure::s21 [phasor $data [signal out] $pass $start $window] \
                                             [phasor $data [signal source] $pass $start $window]]]
    dict create loss $loss start $start window $window
}

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

# Number with a SPICE scale suffix (80n, 1.5meg)
proc bench::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "bench: '$text' is no SPICE number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    expr {$mantissa * $factor}
}

# Value of a plain ".param name = value" line of a deck
proc bench::deck_param {text name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "bench: the deck sets no plain value for $name"
    }
    spice_number $value
}

# Replaces the value of each ".param name = value" line of a deck
proc bench::set_params {text values} {
    dict for {name value} $values {
        set pattern "(?n)^\\.param\\s+$name\\s*=.*$"
        if {[regsub -- $pattern $text ".param $name = $value" text] != 1} {
            error "bench: the deck has no single .param line for $name"
        }
    }
    return $text
}

# With a message, a file that cannot be read raises that message instead
proc bench::read_file {path {missing {}}} {
    if {$missing ne {} && ![file readable $path]} {
        error $missing
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

#-------------------------------------------------------------------------------
# Linearity
#-------------------------------------------------------------------------------

# Two tones at f1 = 1.5 fs and f2 = f1 + spacing. The intercept is read from
# the upper product 2 f2 - f1, because the lower one, 2 f1 - f2, equals
# 3 fs - f2 and so also holds that tone's third-harmonic mixing image.
proc bench::analyse_linearity {file logs fs spacing input_dbm start window vdd} {
    lassign [read_runs $logs $file] run
    check_phases $run $fs $start $vdd
    set f1 [expr {1.5 * $fs}]
    set f2 [expr {$f1 + $spacing}]
    set fundamental [measure::db [measure::cabs [phasor $run [signal out] $f2 $start $window]]]
    set product [measure::db [measure::cabs [phasor $run [signal out] [expr {2.0 * $f2 - $f1}] $start $window]]]
    measure::iip3_dbm $input_dbm $fundamental $product
}

#-------------------------------------------------------------------------------
# Clock leakage
#-------------------------------------------------------------------------------

namespace eval bench {
    # Highest clock line read at the port
    variable leakage_top 6e9
}

# Run with both port sources at zero. Every clock line k fs up to the top is
# read at the port as the power it delivers into the source resistance, over a
# window of whole clock periods. Returns the lines (dicts of k, frequency,
# dbm, limit and margin, the margin positive when met) and, as low and high,
# the line of least margin in each emission band. A differential port also
# returns its common-mode lines under common, held to limits raised by the
# balun's assumed rejection.
proc bench::analyse_leakage {file logs fs start window vdd} {
    lassign [read_runs $logs $file] run
    check_tone_free $run
    check_phases $run $fs $start $vdd

    set periods [expr {$window * $fs}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6} {
        error "bench: a window of [format %.4g $window] s holds no whole number of clock periods"
    }

    set reading [leakage_lines $run port $fs $start $window]
    if {[has_signal common]} {
        dict set reading common [leakage_lines $run common $fs $start $window]
    }
    return $reading
}

namespace eval bench {
    # Load that each port signal of each macro delivers its lines into, and
    # the rejection assumed of the application's balun for the common mode
    variable line_loads [dict create single {port 50.0} diff {port 100.0 common 25.0}]
    variable balun_rejection_db 20.0
}

# Lines k fs of one port signal, with the worst line of each band
proc bench::leakage_lines {run role fs start window} {
    variable leakage_top
    variable macro
    variable line_loads
    variable balun_rejection_db
    set loads [dict get $line_loads $macro]
    set raise [expr {$role eq "common" ? $balun_rejection_db : 0.0}]
    # delivered_dbm takes 50 ohm, so other loads are a fixed offset
    set offset [expr {10.0 * log10(50.0 / [dict get $loads $role])}]

    set lines {}
    set count [expr {int(floor($leakage_top / $fs * (1.0 + 1e-9)))}]
    for {set k 1} {$k <= $count} {incr k} {
        set frequency [expr {$k * $fs}]
        set dbm [expr {[measure::delivered_dbm [measure::cabs \
            [phasor $run [signal $role] $frequency $start $window]]] + $offset}]
        set limit [expr {[measure::emission_limit $k] + $raise}]
        lappend lines [dict create k $k frequency $frequency dbm $dbm limit $limit \
                           margin [expr {$limit - $dbm}]]
    }
    dict create lines $lines low [leakage_worst $lines low] high [leakage_worst $lines high]
}

# A tone left at the port would be read as leakage, so the source must stay
# at exactly zero
proc bench::check_tone_free {data} {
    set index 0
    set source [signal source]
    foreach value [column $data $source] {
        if {$value != 0.0} {
            error "bench: $source is $value V at sample $index, so the run is not tone-free"
        }
        incr index
    }
}

# Line of least margin among those of one emission band
proc bench::leakage_worst {lines band} {
    set worst {}
    foreach line $lines {
        if {[measure::emission_band [dict get $line k]] ne $band} {
            continue
        }
        if {$worst eq {} || [dict get $line margin] < [dict get $worst margin]} {
            set worst $line
        }
    }
    if {$worst eq {}} {
        error "bench: no clock line in the $band emission band"
    }
    return $worst
}

# One clock line for a log, frequency in MHz
proc bench::leakage_line {line} {
    format "%3d %9.1f %8.2f %7.1f %7.2f" [dict get $line k] [expr {[dict get $line frequency] / 1e6}] \
        [dict get $line dbm] [dict get $line limit] [dict get $line margin]
}

proc bench::leakage_heading {} {
    format "%3s %9s %8s %7s %7s" k MHz dBm limit margin
}

#-------------------------------------------------------------------------------
# Pool of ngspice runs
#-------------------------------------------------------------------------------

namespace eval bench {
    variable pool_options {-jobs 1 -base {} -spiceinit {} -timed 0 -tool bench -crashed {}}
    variable pool
}

# Runs ngspice on the run.sp of every run, at most -jobs at a time, and
# returns a dict from run name to folder. With -base a run is {name text} and
# gets a fresh folder under base, else a run is a folder that holds its
# run.sp already. -spiceinit is copied into every folder, and -timed writes
# the CPU seconds of each run to cpu.txt. A failed run stops the caller with
# an error that names every failed run, unless -crashed names a variable of
# the caller, which is then set to the failed names.
proc bench::run_pool {runs args} {
    variable pool_options
    variable pool
    if {[llength $args] % 2} {
        error "bench: pool options come in pairs, not '$args'"
    }
    dict for {key value} $args {
        if {![dict exists $pool_options $key]} {
            error "bench: no pool option $key"
        }
    }
    set options [dict merge $pool_options $args]
    set tool [dict get $options -tool]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "$tool: a pool of '$jobs' jobs, not a whole number of at least 1"
    }
    if {[auto_execok ngspice] eq ""} {
        error "$tool: ngspice is not installed"
    }
    set command "exec ngspice -b run.sp -o run.log"
    if {[dict get $options -timed]} {
        if {![file executable /usr/bin/time]} {
            error "$tool: /usr/bin/time is not installed"
        }
        set command "exec /usr/bin/time -f %U -o cpu.txt ngspice -b run.sp -o run.log"
    }

    # Folders
    set base [dict get $options -base]
    set spiceinit [dict get $options -spiceinit]
    set folders [dict create]
    foreach run $runs {
        if {$base eq {}} {
            set name $run
            set folder $run
            if {![file isfile [file join $folder run.sp]]} {
                error "$tool: no run.sp in $folder"
            }
        } else {
            if {[llength $run] != 2} {
                error "$tool: a run is a name and a deck, not '[string range $run 0 60]'"
            }
            lassign $run name text
            set folder [file join $base $name]
            file delete -force $folder
            file mkdir $folder
            write_file [file join $folder run.sp] "$text\n"
        }
        if {[dict exists $folders $name]} {
            error "$tool: run $name is listed twice"
        }
        if {$spiceinit ne {}} {
            file copy -force $spiceinit [file join $folder .spiceinit]
        }
        dict set folders $name $folder
    }

    # Runs
    array unset pool
    array set pool [list pending [dict keys $folders] running 0 jobs $jobs command $command \
                        folders $folders failures {}]
    pool_launch
    while {$pool(running) > 0} {
        vwait [namespace current]::pool(running)
    }

    # Failures, in the order of the runs
    set failures $pool(failures)
    array unset pool
    set failed [lmap name [dict keys $folders] {
        if {[dict exists $failures $name]} {set name} else continue
    }]
    set variable [dict get $options -crashed]
    if {$variable ne {}} {
        upvar 1 $variable crashed
        set crashed $failed
    } elseif {[llength $failed] > 0} {
        set messages [lmap name $failed {format "%s: ngspice failed: %s" $name [dict get $failures $name]}]
        error "$tool: [join $messages {; }]"
    }
    return $folders
}

proc bench::pool_launch {} {
    variable pool
    while {$pool(running) < $pool(jobs) && [llength $pool(pending)] > 0} {
        set pool(pending) [lassign $pool(pending) name]
        set folder [dict get $pool(folders) $name]
        set pipe [open [list | sh -c "cd '$folder' && $pool(command)" 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list [namespace current]::pool_finished $pipe $name]
        incr pool(running)
    }
}

proc bench::pool_finished {pipe name} {
    variable pool
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set pool(failures) $name [string range $message 0 200]
    }
    incr pool(running) -1
    pool_launch
}

#-------------------------------------------------------------------------------
# Shared deck and document helpers
#-------------------------------------------------------------------------------

# Lines of signoff's run.sp before its cells. Each {pattern what} pair of
# required must match a line, and mismatch is refused unless allowed.
proc bench::run_header {path required tool {mismatch refused}} {
    set lines [split [read_file $path "$tool: cannot read $path"] "\n"]
    set end [lsearch -regexp $lines {^\.include\s+cells\.spice\s*$}]
    if {$end < 1} {
        error "$tool: $path has no .include cells.spice line"
    }
    set header [lrange $lines 0 [expr {$end - 1}]]
    foreach {pattern what} $required {
        if {[lsearch -regexp $header $pattern] < 0} {
            error "$tool: the header of $path has no $what line"
        }
    }
    if {$mismatch eq "refused" && [lsearch -regexp -nocase $header mismatch] >= 0} {
        error "$tool: the header of $path draws mismatch"
    }
    return $header
}

proc bench::header_value {header pattern tool} {
    foreach line $header {
        if {[regexp -- $pattern $line -> value]} {
            return [spice_number $value]
        }
    }
    error "$tool: no header line matches $pattern"
}

# A deck's title line, then the header, then its body with the parameters
# set and the root filled in
proc bench::write_deck {folder deck header root {values {}}} {
    file delete -force $folder
    file mkdir $folder
    set lines [split [read_file $deck] "\n"]
    set body [set_params [join [lrange $lines 1 end] "\n"] $values]
    set text [join [list [lindex $lines 0] {*}$header [string map [list {$ROOT} $root] $body]] "\n"]
    write_file [file join $folder run.sp] "$text\n"
}

# A simple reStructuredText table
proc bench::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "bench: a table row has [llength $row] cells for [llength $header] columns"
        }
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {*}$rows] {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines "\n"
}

# Words filled into lines of at most width columns, the later ones indented
proc bench::fill {text width {indent {}}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $indent$word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    join $lines "\n"
}

# CPU seconds of every child process that has ended, from the kernel's
# account of this process. The clock rate is asked once, because getconf is
# itself a child and would count.
proc bench::children_cpu {tool} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set text [read_file /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    lassign [lrange $fields 13 14] cutime cstime
    if {![string is entier -strict $cutime] || ![string is entier -strict $cstime]} {
        error "$tool: /proc/self/stat holds no child CPU times"
    }
    expr {($cutime + $cstime) / double($ticks)}
}

# Short hash of the checkout, with -dirty when it holds uncommitted changes
proc bench::commit {tool} {
    if {[catch {exec git -C $::root describe --always --dirty --abbrev=7} commit]} {
        error "$tool: no commit: $commit"
    }
    return $commit
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIGNOFF_DIR of a bench's post step, which also needs SIGNOFF_VDD
proc bench::signoff_dir {tool} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![info exists ::env(SIGNOFF_VDD)]} {
        puts stderr "$tool: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    return $::env(SIGNOFF_DIR)
}

# The number of a "name = value" line of a log
proc bench::log_figure {path name tool} {
    set text [read_file $path]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$tool: $path holds no number for $name"
    }
    return $value
}

# Waveforms of the files, read once every log is clean
proc bench::read_runs {logs args} {
    foreach log $logs {
        measure::check_log $log
    }
    lmap file $args {measure::read_wrdata $file}
}
