#-------------------------------------------------------------------------------
# crossings.tcl  Block benches at the supply and passive crossings
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

set config    [expr {[llength $argv] > 0 ? [lindex $argv 0] : "sweeps/crossings.toml"}]
set out       build/crossings
set crossings {ff_lowv ss_bcs ff_wcs}
set benches   {divider shaper driver notch startup model}

# Figures read with no row of their own
set informative [dict create \
    divider {} \
    shaper  {} \
    driver  {} \
    notch   {loss_db s11_db} \
    startup {} \
    model   {model_depth_fs100_db transistor_depth_fs100_db model_depth_fs250_db transistor_depth_fs250_db}]

#-------------------------------------------------------------------------------
# Rows of the configuration
#-------------------------------------------------------------------------------

# Rows that --samples 0 leaves out are not expected
set rows [dict create]
foreach bench $benches {
    dict set rows $bench {}
}
foreach row [rows::from_config $config] {
    lassign [split [dict get $row figure] .] bench figure
    if {[dict exists $rows $bench] && ![dict exists $row samples]} {
        dict lappend rows $bench [dict get $row name] $figure
    }
}

#-------------------------------------------------------------------------------
# Parsing
#-------------------------------------------------------------------------------

proc record {bench crossing figure value row verdict} {
    global records
    lappend records [list $bench $crossing $figure $value $row $verdict]
}

# Returns what failed or went unread in one run (a crash, no figure line, a
# missing figure or verdict, an unparsed line), each also kept as a record
proc read_run {bench crossing text status} {
    global rows informative netlists
    set problems {}
    set figures [dict create]
    set verdicts [dict create]
    set summary ""

    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "$bench $crossing: *" $line]} {
            set summary [string range $line [string length "$bench $crossing: "] end]
        } elseif {[regexp {^row ([\w.+-]+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            dict set verdicts $row [list $verdict $detail]
        } elseif {[regexp {^Not a sign-off\. (.*); runs in} $line -> used]} {
            lappend netlists "$bench $crossing: $used"
        } else {
            lappend problems "unparsed line: $line"
        }
    }

    # Figures
    if {$summary eq ""} {
        lappend problems "no figure line for $bench $crossing (exit $status)"
    } else {
        set items [split $summary ,]
        set readable 1
        foreach item $items {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                set readable 0
                break
            }
            dict set figures $name $value
        }
        if {!$readable} {
            set figures [dict create]
            lappend problems "run failed: $summary"
        }
    }

    # Rows and the figures they judge
    set wanted [dict get $informative $bench]
    foreach {row figure} [dict get $rows $bench] {
        lappend wanted $figure
    }
    foreach figure [lsort -unique $wanted] {
        if {![dict exists $figures $figure]} {
            lappend problems "figure $figure missing"
        } elseif {![string is double -strict [dict get $figures $figure]]} {
            lappend problems "figure $figure has no value ([dict get $figures $figure])"
        }
    }

    dict for {figure value} $figures {
        set judged 0
        foreach {row judges} [dict get $rows $bench] {
            if {$judges ne $figure} {
                continue
            }
            set judged 1
            if {[dict exists $verdicts $row]} {
                lassign [dict get $verdicts $row] verdict detail
                record $bench $crossing $figure $value $row "$verdict: $detail"
            } else {
                lappend problems "row $row has no verdict"
            }
        }
        if {!$judged} {
            record $bench $crossing $figure $value - "not judged"
        }
    }

    # Rows with no figure, and rows not printed at all
    foreach {row figure} [dict get $rows $bench] {
        if {[dict exists $figures $figure]} {
            continue
        }
        if {[dict exists $verdicts $row]} {
            lassign [dict get $verdicts $row] verdict detail
            record $bench $crossing $figure none $row "$verdict: $detail"
        } else {
            lappend problems "row $row has no verdict"
        }
    }
    dict for {row pair} $verdicts {
        if {![dict exists [dict get $rows $bench] $row]} {
            record $bench $crossing - - $row [join $pair ": "]
        }
    }

    foreach problem $problems {
        record $bench $crossing - - - "FAILED: $problem"
    }
    return $problems
}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

file mkdir $out

# The index is read without its lock, as other work goes on in this tree
proc tree_state {} {
    set state [exec git rev-parse --short HEAD]
    set changed [exec env GIT_OPTIONAL_LOCKS=0 git status --porcelain --untracked-files=no]
    if {$changed ne ""} {
        append state " with uncommitted changes to [join [lmap line [split $changed \n] {lindex $line end}] {, }]"
    }
    return $state
}

set commit [tree_state]
set records {}
set netlists {}
set unread 0
set started [clock seconds]

# The crossings of a bench run side by side, one signoff process each, so
# that every row gets its own verdict at every crossing
foreach bench $benches {
    set channels [dict create]
    foreach crossing $crossings {
        set command [list signoff sim $config $bench --corner $crossing --samples 0 \
                         -j 1 --out $out/$bench.$crossing]
        puts "[clock format [clock seconds] -format %T]  $command"
        dict set channels $crossing [open "|$command 2>@1" r]
    }

    dict for {crossing channel} $channels {
        set text [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status [lindex $code 2]
            } else {
                set status "$code $message"
            }
        }

        set log [open $out/$bench.$crossing.log w]
        puts -nonewline $log $text
        close $log

        set problems [read_run $bench $crossing $text $status]
        if {[llength $problems] > 0} {
            incr unread
            puts "$bench $crossing: [join $problems {; }]"
        } else {
            puts "$bench $crossing: read (signoff exit $status)"
        }
    }
}

#-------------------------------------------------------------------------------
# Results
#-------------------------------------------------------------------------------

set minutes [expr {([clock seconds] - $started) / 60.0}]

# A tree that moved under the run is recorded, and the figures are then of
# neither state alone
set ending [tree_state]
if {$ending ne $commit} {
    puts stderr "crossings: the tree changed during the run, from $commit to $ending"
}
set stream [open $out/results.txt w]
puts $stream "# config  $config"
puts $stream "# date    [clock format $started -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
puts $stream "# time    [format %.1f $minutes] min"
puts $stream "# commit  $commit"
if {$ending ne $commit} {
    puts $stream "# ending  $ending"
}
foreach used $netlists {
    puts $stream "# netlist $used"
}
puts $stream [join {bench crossing figure value row verdict} \t]
foreach entry $records {
    puts $stream [join $entry \t]
}
close $stream

set missed 0
foreach entry $records {
    if {[regexp {^(missed|not measured)} [lindex $entry 5]]} {
        incr missed
    }
}
puts "[llength $records] results in $out/results.txt, $missed row verdicts missed or not measured, [format %.1f $minutes] min"
if {$unread > 0} {
    puts stderr "crossings: $unread runs failed or could not be read"
    exit 1
}
