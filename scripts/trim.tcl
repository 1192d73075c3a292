#-------------------------------------------------------------------------------
# trim.tcl  Production trim of the notch, as a tester steps it
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/trim.tcl trim|mixing [--macro single|diff]
#        tclsh scripts/trim.tcl yield CODE
#
# Runs under signoff as a command bench: the corner's models come from
# SIGNOFF_HEADER and the cells from SIGNOFF_NETLIST. Figures go to standard
# output, the step log to standard error and to trim.log in SIGNOFF_DIR.
# Sourced from another script, the file only defines the procedures.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------

namespace eval trim {
    variable target_db      21.0
    variable loss_max_db    3.5
    variable s11_max_db     -10.0
    variable default_code   8
    variable offset_hz      6e6
    variable blocker_dbm    -10
    variable blocker_corners {tt ss_cold}
    variable fs_list        {100e6 250e6}
    variable template       [file join $::root benches notch.sp]
    variable leakage_deck   [file join $::root benches leakage.sp]
    variable macro          single
    variable jobs_at_once   1
    variable log            {}

    # Guard against drift
    variable floor_db       18.0
    variable margin_db      1.0
    variable guard_most     3

    # Named supply and temperature conditions
    variable conditions [dict create \
        trim    {vdd 1.2    temp 27} \
        hot     {vdd 1.32   temp 125} \
        cold    {vdd 1.08   temp -40}]

    # Settle before the window (Design failures, section 9)
    variable settle [dict create \
        100e6   60n \
        250e6   60n]

    # Figures of every main run so far, by run name
    variable results [dict create]
}

# Decks of each macro. The differential one keeps its pins and figures beside
# those of the single-ended one, and the trim rule is the same.
proc trim::use_macro {name} {
    variable template
    variable leakage_deck
    variable macro
    set decks [dict create \
        single  {notch.sp leakage.sp} \
        diff    {notch_diff.sp leakage_diff.sp}]
    if {![dict exists $decks $name]} {
        error "trim: no macro named '$name'"
    }
    lassign [dict get $decks $name] notch leakage
    set template [file join $::root benches $notch]
    set leakage_deck [file join $::root benches $leakage]
    set macro $name
    bench::use_macro $name
}

proc trim::say {text} {
    variable log
    puts stderr $text
    if {$log ne {}} {
        puts $log $text
        flush $log
    }
}

proc trim::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trim: $name is not set"
    }
    set ::env($name)
}

# Simulations side by side. signoff already runs as many bench points at once
# as there are cores and counts each point as one, so a point runs one
# simulation at a time unless DANTRAP_JOBS asks for more, as `make sim` does
# for a bench run by hand.
proc trim::pool_size {} {
    if {![info exists ::env(DANTRAP_JOBS)] || $::env(DANTRAP_JOBS) eq ""} {
        return 1
    }
    set jobs $::env(DANTRAP_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "trim: DANTRAP_JOBS must be a whole number of at least 1, not '$jobs'"
    }
    return $jobs
}

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

# The corner's header at named conditions, or as it is for "own"
proc trim::header {name} {
    set text [bench::read_file [env SIGNOFF_HEADER]]
    if {$name eq "own"} {
        return $text
    }
    set vdd [vdd $name]
    set temp [temp $name]
    if {[regsub -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text] != 1
            || [regsub -line {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text] != 1} {
        error "trim: the header has no single .temp and .param vdd line"
    }
    return $text
}

# One value (vdd or temp) of the named conditions, or of the corner's own
proc trim::condition {name key} {
    variable conditions
    if {$name eq "own"} {
        return [env SIGNOFF_[string toupper $key]]
    }
    if {![dict exists $conditions $name]} {
        error "trim: no conditions named '$name'"
    }
    dict get $conditions $name $key
}

proc trim::vdd {name} {
    condition $name vdd
}

proc trim::temp {name} {
    condition $name temp
}

proc trim::describe {name} {
    format "%s V, %s C" [vdd $name] [temp $name]
}

# The corner's own supply and temperature, under the name of the conditions
# they equal, so that runs already made there are not made again
proc trim::own_name {} {
    variable conditions
    dict for {name values} $conditions {
        if {abs([env SIGNOFF_VDD] - [dict get $values vdd]) < 1e-9
                && abs([env SIGNOFF_TEMP] - [dict get $values temp]) < 1e-9} {
            return $name
        }
    }
    return own
}

proc trim::settle_of {fs} {
    variable settle
    dict for {frequency value} $settle {
        if {abs($frequency - $fs) < 1.0} {
            return $value
        }
    }
    error "trim: no settle for fs = $fs"
}

# One run of a bench deck, the notch deck unless named, with its parameters
# replaced
proc trim::deck {conditions values {path {}}} {
    variable template
    if {$path eq {}} {
        set path $template
    }
    set body [bench::read_file $path]
    set body [string map [list {$ROOT} $::root] $body]
    set body [bench::set_params $body $values]
    set lines [split $body "\n"]
    # title line first, then models, cells and the bench
    join [list [lindex $lines 0] [header $conditions] ".include [env SIGNOFF_NETLIST]" \
              {*}[lrange $lines 1 end]] "\n"
}

#-------------------------------------------------------------------------------
# Pool of ngspice runs, one folder each
#-------------------------------------------------------------------------------

# runs: list of {name deck_text}. Returns a dict from name to its folder.
# A run that exits non-zero stops the bench.
proc trim::simulate {runs} {
    variable jobs_at_once
    bench::run_pool $runs -base [file join [env SIGNOFF_DIR] runs] -jobs $jobs_at_once -tool trim
}

#-------------------------------------------------------------------------------
# Measurements
#-------------------------------------------------------------------------------

# A run the circuit voided stays void, with the run's name added
proc trim::failed_run {name message options} {
    if {[bench::is_void $options]} {
        bench::void "run $name: $message"
    }
    error "trim: run $name could not be read: $message"
}

proc trim::main_values {fs code tone_dbm} {
    dict create fs $fs code $code tone_dbm $tone_dbm tone_freq "{fs}" tone_phase 0 \
        pass_dbm -20 pass_freq "{1.5*fs}" settle [settle_of $fs] window "{2/fs}"
}

proc trim::run_name {conditions kind fs code} {
    format %s_%s_fs%d_code%02d $conditions $kind [expr {int($fs / 1e6)}] $code
}

# Main runs (fs tone at 0 and 180 degrees, passband tone) for a list of
# {conditions kind fs code tone_dbm}. Runs made before are taken from results.
# Returns a dict from each requested run name to its figures.
proc trim::main_runs {requests} {
    set runs [main_decks $requests]
    set folders [dict create]
    if {[llength $runs] > 0} {
        set folders [simulate $runs]
    }
    main_read $requests $folders
}

# Decks of the requested main runs not made before, as {name deck_text}
proc trim::main_decks {requests} {
    variable results
    set runs {}
    set fresh {}
    foreach request $requests {
        lassign $request conditions kind fs code tone_dbm
        set name [run_name $conditions $kind $fs $code]
        if {[dict exists $results $name] || [dict exists $fresh $name]} {
            continue
        }
        dict set fresh $name $request
        lappend runs [list $name [deck $conditions [main_values $fs $code $tone_dbm]]]
    }
    return $runs
}

# Figures of the requested main runs, reading those simulated into folders
proc trim::main_read {requests folders} {
    variable results
    set fresh {}
    foreach request $requests {
        lassign $request conditions kind fs code tone_dbm
        set name [run_name $conditions $kind $fs $code]
        if {![dict exists $results $name] && ![dict exists $fresh $name]} {
            dict set fresh $name $request
        }
    }
    dict for {name request} $fresh {
        lassign $request conditions kind fs code tone_dbm
        set folder [dict get $folders $name]
        if {[catch {
            bench::analyse_pair [file join $folder phase0.dat] [file join $folder phase180.dat] \
                [list [file join $folder run.log]] $fs [bench::spice_number [settle_of $fs]] \
                [bench::window $fs] [vdd $conditions]
        } figures options]} {
            failed_run $name $figures $options
        }
        dict set results $name $figures
    }

    set answer [dict create]
    foreach request $requests {
        lassign $request conditions kind fs code tone_dbm
        set name [run_name $conditions $kind $fs $code]
        dict set answer $name [dict get $results $name]
    }
    return $answer
}

proc trim::figures {conditions kind fs code} {
    variable results
    dict get $results [run_name $conditions $kind $fs $code]
}

proc trim::offset_decks {conditions code} {
    variable fs_list
    variable offset_hz
    set runs {}
    foreach fs $fs_list {
        set frequency [expr {$fs + $offset_hz}]
        set values [dict create fs $fs code $code tone_dbm -20 tone_freq $frequency \
            tone_phase 0 pass_dbm -20 pass_freq "{1.5*fs}" settle [settle_of $fs] \
            window [bench::offset_window $frequency $fs]]
        lappend runs [list [run_name $conditions offset $fs $code] [deck $conditions $values]]
    }
    return $runs
}

# Rejection at fs + 6 MHz for each fs, from the folders of the offset runs
proc trim::offset_read {conditions code folders} {
    variable fs_list
    variable offset_hz
    set rejections [dict create]
    foreach fs $fs_list {
        set frequency [expr {$fs + $offset_hz}]
        set name [run_name $conditions offset $fs $code]
        set folder [dict get $folders $name]
        if {[catch {
            bench::analyse_offset [file join $folder phase0.dat] [file join $folder phase180.dat] \
                [list [file join $folder run.log]] $frequency $fs [bench::spice_number [settle_of $fs]] \
                [bench::offset_window $frequency $fs] [vdd $conditions]
        } rejection options]} {
            failed_run $name $rejection $options
        }
        dict set rejections $fs $rejection
    }
    return $rejections
}

#-------------------------------------------------------------------------------
# Clock leakage at the antenna port
#-------------------------------------------------------------------------------

# One run with no tone at all for each fs. A receiver's emissions are
# measured with no signal, so these runs are never shared with a tone run.
proc trim::leakage_decks {conditions code} {
    variable fs_list
    variable leakage_deck
    set runs {}
    foreach fs $fs_list {
        set values [dict create fs $fs code $code settle [settle_of $fs] window "{2/fs}"]
        lappend runs [list [run_name $conditions leakage $fs $code] \
            [deck $conditions $values $leakage_deck]]
    }
    return $runs
}

# Every line k fs at the port for each fs, logged, with the worst line of
# each band
proc trim::leakage_read {conditions code folders} {
    variable fs_list
    set readings [dict create]
    foreach fs $fs_list {
        set name [run_name $conditions leakage $fs $code]
        set folder [dict get $folders $name]
        if {[catch {
            bench::analyse_leakage [file join $folder leakage.dat] [list [file join $folder run.log]] \
                $fs [bench::spice_number [settle_of $fs]] [bench::window $fs] [vdd $conditions]
        } reading options]} {
            failed_run $name $reading $options
        }
        foreach {prefix part} [leakage_parts $reading] {
            say "$prefix at code $code, fs = [expr {int($fs / 1e6)}] MHz, [describe $conditions]:"
            say "  [bench::leakage_heading]"
            foreach line [dict get $part lines] {
                say "  [bench::leakage_line $line]"
            }
        }
        dict set readings $fs $reading
    }
    return $readings
}

# Figures of the worst line against each limit, for each fs
# The differential port's common-mode lines are printed as leakage_common_*
proc trim::print_leakage {readings} {
    variable fs_list
    foreach fs $fs_list {
        set tag fs[expr {int($fs / 1e6)}]
        foreach {prefix reading} [leakage_parts [dict get $readings $fs]] {
            foreach band {low high} {
                set line [dict get $reading $band]
                say [format "%s: worst %s line held to %g dBm is %d fs at %.2f dBm, margin %.2f dB" \
                    $tag [string map {leakage_ "" _ ""} $prefix] [dict get $line limit] [dict get $line k] \
                    [dict get $line dbm] [dict get $line margin]]
                puts [format "%s_%s_%s_dbm = %.3f" $prefix $band $tag [dict get $line dbm]]
                puts [format "%s_%s_%s_margin_db = %.3f" $prefix $band $tag [dict get $line margin]]
                puts [format "%s_%s_%s_line = %d" $prefix $band $tag [dict get $line k]]
            }
        }
    }
}

# Prefix and reading of each set of lines of one run
proc trim::leakage_parts {reading} {
    set parts [list leakage $reading]
    if {[dict exists $reading common]} {
        lappend parts leakage_common [dict get $reading common]
    }
    return $parts
}

proc trim::leakage_names {} {
    variable macro
    set prefixes [expr {$macro eq "diff" ? {leakage leakage_common} : {leakage}}]
    set names {}
    foreach tag {fs100 fs250} {
        foreach prefix $prefixes {
            foreach band {low high} {
                lappend names ${prefix}_${band}_${tag}_dbm ${prefix}_${band}_${tag}_margin_db \
                    ${prefix}_${band}_${tag}_line
            }
        }
    }
    return $names
}

#-------------------------------------------------------------------------------
# Trim search
#-------------------------------------------------------------------------------

proc trim::step_at_trim {code} {
    variable fs_list
    main_runs [lmap fs $fs_list {list trim step $fs $code -20}]
    set at100 [figures trim step 100e6 $code]
    set at250 [figures trim step 250e6 $code]
    set step [dict create code $code \
        rejection_fs100 [dict get $at100 rejection] rejection_fs250 [dict get $at250 rejection] \
        loss_fs100 [dict get $at100 loss] loss_fs250 [dict get $at250 loss] \
        s11_fs250 [dict get $at250 s11] \
        image_fs100 [expr {max([dict get $at100 image_low], [dict get $at100 image_high])}] \
        image_fs250 [expr {max([dict get $at250 image_low], [dict get $at250 image_high])}] \
        gaps_fs250 [dict get $at250 gaps]]
    say_step $step
    return $step
}

proc trim::say_step {step} {
    say [format "%-5d %10.2f %10.2f %9.2f %9.2f %10.2f" [dict get $step code] \
        [dict get $step rejection_fs100] [dict get $step rejection_fs250] \
        [dict get $step loss_fs100] [dict get $step loss_fs250] [dict get $step s11_fs250]]
}

# A code at the hot and cold conditions. Returns its smallest rejection at fs.
proc trim::hot_cold_requests {code} {
    variable fs_list
    set requests {}
    foreach name {hot cold} {
        foreach fs $fs_list {
            lappend requests [list $name step $fs $code -20]
        }
    }
    return $requests
}

proc trim::drift {code} {
    variable fs_list
    main_runs [hot_cold_requests $code]
    set rejections {}
    set parts {}
    foreach name {hot cold} {
        set pair {}
        foreach fs $fs_list {
            set rejection [dict get [figures $name step $fs $code] rejection]
            lappend rejections $rejection
            lappend pair [format %.2f $rejection]
        }
        lappend parts "[join $pair { and }] dB at [describe $name]"
    }
    set worst [measure::worst $rejections min]
    say "guard: code $code reaches [join $parts {, }] (100 and 250 MHz), worst [format %.2f $worst] dB"
    return $worst
}

# The tester steps up from the smallest gap at the trim conditions, and the
# first code with the target at both fs is then widened against drift by the
# rule below, which is the same at every corner and for every mismatch sample.
# The code is judged at the hot and cold conditions on the part's own process
# and mismatch. While its rejection at fs there is under the specification
# plus the margin, one code wider is taken, provided it meets the target, loss
# and S11 at the trim conditions, up to guard_most codes past the first.
# A step runs the code at the trim conditions and returns its figures, and a
# drift returns the code's smallest rejection at fs at the hot and cold
# conditions; both are transistor runs unless other commands are given.
# Returns the kept code and the list of steps.
proc trim::search {{step_command trim::step_at_trim} {drift_command trim::drift}} {
    variable target_db
    variable loss_max_db
    variable s11_max_db
    variable floor_db
    variable margin_db
    variable guard_most

    set floor [expr {$floor_db + $margin_db}]
    say "trim at [describe trim], process [env SIGNOFF_PROCESS]"
    say [format "%-5s %10s %10s %9s %9s %10s" code rej100_dB rej250_dB loss100 loss250 s11_250]
    set steps {}
    set first -1
    for {set code 0} {$code < 16 && $first < 0} {incr code} {
        lappend steps [{*}$step_command $code]
        set first [measure::pick_code $steps $target_db 0 $loss_max_db $s11_max_db]
    }
    if {$first < 0} {
        say "no code reaches $target_db dB at both fs: the part fails trim"
        return [list -1 $steps]
    }

    say "guard rule: judge the code at [describe hot] and [describe cold]; while its\
        rejection at fs there is under $floor dB ($floor_db dB and $margin_db dB of margin),\
        take one code wider if it meets $target_db dB, $loss_max_db dB of loss and $s11_max_db dB\
        of S11 at [describe trim], at most $guard_most codes past the first passing code $first\
        (one rule for every corner and mismatch sample)"
    set kept $first
    for {set extra 0} {1} {incr extra} {
        set verdict [measure::guard_verdict [{*}$drift_command $kept] $floor $extra $guard_most]
        if {$verdict eq "hold"} {
            say "guard: code $kept holds $floor dB"
            break
        }
        if {$verdict eq "limit"} {
            say "guard: $guard_most codes used up, code $kept is kept below $floor dB"
            break
        }
        set wider [expr {$kept + 1}]
        if {$wider > 15} {
            say "guard: no code is wider than $kept"
            break
        }
        set step [{*}$step_command $wider]
        lappend steps $step
        if {![measure::step_holds $step $target_db $loss_max_db $s11_max_db]} {
            say "guard: code $wider misses the target, loss or S11 at [describe trim], so code $kept stays"
            break
        }
        set kept $wider
    }
    say "kept code $kept, [expr {$kept - $first}] past the first passing code $first"
    list $kept $steps
}

proc trim::step_of {steps code} {
    foreach step $steps {
        if {[dict get $step code] == $code} {
            return $step
        }
    }
    return {}
}

#-------------------------------------------------------------------------------
# Benches
#-------------------------------------------------------------------------------

# Every run at the corner's own supply and temperature goes to the pool at
# once: the kept code with its blocker, offset tone and tone-free runs
proc trim::judge {kept} {
    variable fs_list
    variable blocker_dbm
    variable macro

    set conditions [own_name]
    say "judged at [describe own]"

    set requests {}
    foreach fs $fs_list {
        lappend requests [list $conditions step $fs $kept -20]
        if {[blocker_corner]} {
            lappend requests [list $conditions blocker $fs $kept $blocker_dbm]
        }
    }
    set runs [concat [main_decks $requests] [offset_decks $conditions $kept] \
                     [leakage_decks $conditions $kept]]
    set folders [simulate $runs]
    main_read $requests $folders
    set offsets [offset_read $conditions $kept $folders]
    set leakage [leakage_read $conditions $kept $folders]

    foreach fs $fs_list {
        set tag fs[expr {int($fs / 1e6)}]
        set main [figures $conditions step $fs $kept]
        set offset [dict get $offsets $fs]

        say [format "%s: rejection %.2f dB, offset %.2f dB, loss %.2f dB, S11 %.2f dB" \
            $tag [dict get $main rejection] $offset [dict get $main loss] [dict get $main s11]]
        puts [format "rejection_%s_db = %.3f" $tag [dict get $main rejection]]
        puts [format "offset_rejection_%s_db = %.3f" $tag $offset]
        puts [format "loss_%s_db = %.3f" $tag [dict get $main loss]]
        if {$fs == 250e6} {
            puts [format "s11_%s_db = %.3f" $tag [dict get $main s11]]
        }
        if {$macro eq "diff"} {
            say [format "%s: loss at 2 fs %.2f dB, supply power %.3f mW" \
                $tag [dict get $main loss_second] [dict get $main power_mw]]
            puts [format "loss_2fs_%s_db = %.3f" $tag [dict get $main loss_second]]
            puts [format "supply_power_%s_mw = %.4f" $tag [dict get $main power_mw]]
        }
        if {[blocker_corner]} {
            set blocker [figures $conditions blocker $fs $kept]
            say [format "%s: blocker %.2f dB" $tag [dict get $blocker rejection]]
            puts [format "blocker_rejection_%s_db = %.3f" $tag [dict get $blocker rejection]]
        }
    }
    print_leakage $leakage
    puts "code = $kept"
}

# The typical part's kept code at the hot and cold conditions. The guard has
# already run these, so nothing is simulated again.
proc trim::guard_rows {kept} {
    variable fs_list
    main_runs [hot_cold_requests $kept]
    foreach name {hot cold} {
        foreach fs $fs_list {
            set tag fs[expr {int($fs / 1e6)}]
            set main [figures $name step $fs $kept]
            say [format "%s at %s: rejection %.2f dB, loss %.2f dB, S11 %.2f dB" \
                $tag [describe $name] [dict get $main rejection] [dict get $main loss] [dict get $main s11]]
            puts [format "guard_%s_rejection_%s_db = %.3f" $name $tag [dict get $main rejection]]
            puts [format "guard_%s_loss_%s_db = %.3f" $name $tag [dict get $main loss]]
            if {$fs == 250e6} {
                puts [format "guard_%s_s11_%s_db = %.3f" $name $tag [dict get $main s11]]
            }
        }
    }
}

# Harmonic mixing after trim: the images of the 1.5 fs tone at 0.5 fs and
# 2.5 fs, taken from the kept code's own trim runs
proc trim::mixing {kept steps} {
    variable macro
    set step [step_of $steps $kept]
    set product [measure::worst [list [dict get $step image_fs100] [dict get $step image_fs250]] max]
    say [format "images at the kept code: %.2f dBc at 100 MHz, %.2f dBc at 250 MHz" \
        [dict get $step image_fs100] [dict get $step image_fs250]]

    # Figures go out only once every run has been read
    set conditions [own_name]
    set leakage [leakage_read $conditions $kept [simulate [leakage_decks $conditions $kept]]]
    puts [format "product_dbc = %.3f" $product]
    if {$macro eq "diff"} {
        set spread [measure::gap_spread [dict get $step gaps_fs250]]
        puts [format "rejection_fs250_db = %.3f" [dict get $step rejection_fs250]]
        puts [format "gap_spread_ps = %.2f" [expr {1e12 * [dict get $spread spread]}]]
    }
    print_leakage $leakage
    puts "code = $kept"
}

#-------------------------------------------------------------------------------
# Yield sample
#-------------------------------------------------------------------------------

# Handovers in the order handover_gaps returns them, 0-1 to 7-0
proc trim::handover_names {} {
    lmap p {0 1 2 3 4 5 6 7} {format gap_%d%d_ps $p [expr {($p + 1) % 8}]}
}

# The sample's seed, which the header's .option line must carry too
proc trim::sample_seed {} {
    set seed [env SIGNOFF_SEED]
    if {![string is integer -strict $seed]} {
        error "trim: SIGNOFF_SEED is '$seed', not a whole number"
    }
    set found [regexp -all -inline -line {^\.option\s.*\mseed\s*=\s*(\S+)} \
        [bench::read_file [env SIGNOFF_HEADER]]]
    if {[llength $found] != 2 || [lindex $found 1] != $seed} {
        error "trim: the header's .option seed does not match SIGNOFF_SEED $seed"
    }
    return $seed
}

# Figures go to standard output for signoff and to figures.txt for the yield
# script, which cannot tell them from the step log in command.log
proc trim::yield_figure {name value} {
    variable figures
    puts "$name = $value"
    puts $figures "$name = $value"
    flush $figures
}

# One mismatch sample at one code, fs = 250 MHz, at the corner's own supply
# and temperature: the notch pair and the tone-free run, with no trim search
proc trim::yield_sample {code} {
    variable fs_list
    variable figures

    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim: the code must be 0 to 15, not '$code'"
    }
    set figures [open [file join [env SIGNOFF_DIR] figures.txt] w]
    yield_figure seed [sample_seed]
    yield_figure code $code

    set fs 250e6
    set fs_list [list $fs]
    set conditions [own_name]
    say "yield sample at code $code, fs = 250 MHz, [describe own]"

    if {[catch {
        set requests [list [list $conditions step $fs $code -20]]
        set folders [simulate [concat [main_decks $requests] [leakage_decks $conditions $code]]]
        set main [dict get [main_read $requests $folders] [run_name $conditions step $fs $code]]
        set leakage [dict get [leakage_read $conditions $code $folders] $fs]
    } message options]} {
        if {[bench::is_void $options]} {
            foreach name [figure_names yield] {
                puts $figures "$name = failed"
            }
        }
        close $figures
        return -options $options $message
    }

    set gaps [dict get $main gaps]
    set spread [measure::gap_spread $gaps]
    say "handover gaps 0-1 to 7-0, ps: [join [lmap gap $gaps {format %.2f [expr {1e12 * $gap}]}] { }]"

    yield_figure rejection_fs250_db [format %.3f [dict get $main rejection]]
    yield_figure loss_fs250_db      [format %.3f [dict get $main loss]]
    yield_figure s11_fs250_db       [format %.3f [dict get $main s11]]
    yield_figure supply_power_mw    [format %.4f [dict get $main power_mw]]
    foreach name [handover_names] gap $gaps {
        yield_figure $name [format %.2f [expr {1e12 * $gap}]]
    }
    yield_figure gap_min_ps    [format %.2f [expr {1e12 * [dict get $spread min]}]]
    yield_figure gap_max_ps    [format %.2f [expr {1e12 * [dict get $spread max]}]]
    yield_figure gap_spread_ps [format %.2f [expr {1e12 * [dict get $spread spread]}]]
    foreach band {low high} {
        set line [dict get $leakage $band]
        yield_figure leakage_${band}_fs250_dbm       [format %.3f [dict get $line dbm]]
        yield_figure leakage_${band}_fs250_margin_db [format %.3f [dict get $line margin]]
        yield_figure leakage_${band}_fs250_line      [dict get $line k]
    }
    close $figures
}

# Figures of each mode, printed as failed when the part fails trim or the
# circuit voids a run
proc trim::figure_names {mode} {
    variable macro
    if {$mode eq "mixing"} {
        set names [list product_dbc]
        if {$macro eq "diff"} {
            lappend names rejection_fs250_db gap_spread_ps
        }
        return [list {*}$names {*}[leakage_names] code]
    }
    if {$mode eq "yield"} {
        set names {rejection_fs250_db loss_fs250_db s11_fs250_db supply_power_mw}
        lappend names {*}[handover_names] gap_min_ps gap_max_ps gap_spread_ps
        foreach band {low high} {
            lappend names leakage_${band}_fs250_dbm leakage_${band}_fs250_margin_db \
                leakage_${band}_fs250_line
        }
        return $names
    }
    set names {}
    foreach tag {fs100 fs250} {
        lappend names rejection_${tag}_db offset_rejection_${tag}_db loss_${tag}_db
        if {$tag eq "fs250"} {
            lappend names s11_${tag}_db
        }
        if {$macro eq "diff"} {
            lappend names loss_2fs_${tag}_db supply_power_${tag}_mw
        }
        if {[blocker_corner]} {
            lappend names blocker_rejection_${tag}_db
        }
    }
    lappend names {*}[leakage_names] code
    if {[guard_corner]} {
        foreach name {hot cold} {
            lappend names guard_${name}_rejection_fs100_db guard_${name}_rejection_fs250_db \
                guard_${name}_loss_fs100_db guard_${name}_loss_fs250_db guard_${name}_s11_fs250_db
        }
    }
    return $names
}

# The blocker is judged where the specification names it, at the typical and
# slow-cold corners
proc trim::blocker_corner {} {
    variable blocker_corners
    expr {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) in $blocker_corners}
}

# The guard rows hold the typical part alone
proc trim::guard_corner {} {
    expr {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) eq "tt"}
}

proc trim::main {mode {code {}}} {
    variable log
    variable jobs_at_once
    if {$mode ni {trim mixing yield}} {
        error "trim: mode must be trim, mixing or yield, not '$mode'"
    }
    set jobs_at_once [pool_size]
    set log [open [file join [env SIGNOFF_DIR] trim.log] w]
    set seed none
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    say "corner [env SIGNOFF_CORNER], seed $seed, $jobs_at_once runs at once"

    if {$mode eq "yield"} {
        yield_sample $code
        close $log
        set log {}
        return
    }

    lassign [search] kept steps
    if {$kept < 0} {
        bench::void "the part fails trim"
    }
    if {$mode eq "trim"} {
        judge $kept
        if {[guard_corner]} {
            guard_rows $kept
        }
    } else {
        mixing $kept $steps
    }
    close $log
    set log {}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set macro_at [lsearch -exact $argv --macro]
    if {$macro_at >= 0} {
        trim::use_macro [lindex $argv $macro_at+1]
        set argv [lreplace $argv $macro_at $macro_at+1]
    }
    set mode [lindex $argv 0]
    if {[catch {trim::main {*}$argv} message options]} {
        if {[bench::is_void $options] && $trim::log ne {}} {
            puts $trim::log "run void: $message"
        }
        bench::finish_failed trim $message $options [trim::figure_names $mode]
    }
}
