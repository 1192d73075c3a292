#-------------------------------------------------------------------------------
# results.tcl  Result tables of a sign-off run for the datasheet
#-------------------------------------------------------------------------------

# Usage: tclsh scripts/results.tcl ?--diff? RUN_FOLDER COMMIT OUTPUT
#
# RUN_FOLDER is what `signoff run signoff/dantrap.toml` left in
# build/signoff/dantrap, and COMMIT names the commit it ran on. With --diff
# it is the differential configuration's folder, and the tables are those
# of scripts/results_diff.tcl.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts rows.tcl]
source [file join $root scripts bench.tcl]

namespace eval results {
    variable corners {tt ss_cold ff_hot}
    variable values  [dict create]
    variable limits  [dict create]
    variable folder  {}
}

#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

# Row values by row and by where they were taken (a corner or "tt sample N")
proc results::read_values {path} {
    variable values
    set lines [split [string trim [bench::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path has no header of row values"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "results: unparsed line in $path: $line"
        }
        lassign $fields row where value
        if {$value ne "" && ![string is double -strict $value]} {
            error "results: '$value' of row $row at $where is no number"
        }
        dict set values $row $where $value
    }
}

proc results::read_limits {config} {
    variable limits
    foreach row [rows::from_config $config] {
        set text {}
        if {[dict exists $row min]} {
            lappend text "at least [dict get $row min]"
        }
        if {[dict exists $row max]} {
            lappend text "at most [dict get $row max]"
        }
        dict set limits [dict get $row name] [join $text {, }]
    }
}

# Value of a row where it was taken, or a dash where the row was not run
proc results::value {row where {digits 2}} {
    variable values
    if {![dict exists $values $row]} {
        error "results: row $row is not in the run"
    }
    if {![dict exists $values $row $where] || [dict get $values $row $where] eq ""} {
        return "--"
    }
    number [dict get $values $row $where] $digits
}

proc results::limit {row} {
    variable limits
    if {![dict exists $limits $row]} {
        error "results: row $row has no limit in the configuration"
    }
    dict get $limits $row
}

# Figures printed by one bench at one corner or sample
proc results::figures {bench where} {
    variable folder
    set directory [file join $folder spec $bench [string map {{ } _} $where]]
    set found [dict create]
    set read 0
    foreach name {command.log post.log run.log} {
        set path [file join $directory $name]
        if {![file exists $path]} {
            continue
        }
        set read 1
        foreach line [split [bench::read_file $path] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key number] && [string is double -strict $number]} {
                dict set found $key $number
            }
        }
    }
    if {!$read} {
        error "results: no log of bench $bench at $where in $directory"
    }
    return $found
}

proc results::figure {bench where name {digits 2}} {
    set found [figures $bench $where]
    if {![dict exists $found $name]} {
        error "results: bench $bench printed no $name at $where"
    }
    number [dict get $found $name] $digits
}

proc results::number {value digits} {
    if {$digits == 0} {
        return [format %d [expr {int(round($value))}]]
    }
    format %.${digits}f $value
}

#-------------------------------------------------------------------------------
# Tables
#-------------------------------------------------------------------------------

# Rows at every corner, each {row parameter unit}, with two decimals unless
# digits names the row
proc results::corner_table {rows_list {digits {}}} {
    variable corners
    set rows {}
    foreach {row parameter unit} $rows_list {
        set places [expr {[dict exists $digits $row] ? [dict get $digits $row] : 2}]
        set cells [list $parameter [limit $row]]
        foreach corner $corners {
            lappend cells [value $row $corner $places]
        }
        lappend cells $unit
        lappend rows $cells
    }
    bench::table [list Parameter Limit {*}$corners Unit] $rows
}

proc results::specification_table {} {
    corner_table {
        rejection_fs100         {Rejection at fs, 100 MHz}               dB
        rejection_fs250         {Rejection at fs, 250 MHz}               dB
        offset_rejection_fs100  {Rejection at fs + 6 MHz, 100 MHz}       dB
        offset_rejection_fs250  {Rejection at fs + 6 MHz, 250 MHz}       dB
        loss_fs100              {Insertion loss at 1.5 fs, 100 MHz}      dB
        loss_fs250              {Insertion loss at 1.5 fs, 250 MHz}      dB
        s11_fs250               {S11 at 1.5 fs, 250 MHz}                 dB
        blocker_fs100           {Rejection of a -10 dBm blocker, 100 MHz} dB
        blocker_fs250           {Rejection of a -10 dBm blocker, 250 MHz} dB
        power                   {Supply power, 250 MHz}                  mW
        iip3_fs100              {Passband IIP3 at 1.5 fs, 100 MHz (stretch)} dBm
        iip3_fs250              {Passband IIP3 at 1.5 fs, 250 MHz (stretch)} dBm
    }
}

# A row at each corner. Each cell is a figure or value call that takes the
# corner as its second argument.
proc results::corner_rows {cells} {
    variable corners
    lmap corner $corners {
        list $corner {*}[lmap cell $cells {{*}[linsert $cell 2 $corner]}]
    }
}

proc results::trim_table {} {
    bench::table {Corner {Before, 100 MHz} {Before, 250 MHz} {After, 100 MHz} {After, 250 MHz}
        {Code kept} {Code kept on the model}} [corner_rows {
        {figure model      transistor_depth_fs100_db}
        {figure model      transistor_depth_fs250_db}
        {figure trim       rejection_fs100_db}
        {figure trim       rejection_fs250_db}
        {figure trim       code 0}
        {figure model_trim trim_code 0}
    }]
}

proc results::function_table {} {
    variable corners
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [value function_corners $corner] \
            [figure notch $corner loss_db] [figure notch $corner gap_spread_ps 1]]
    }
    foreach sample {1 2 3 4 5} {
        set where "tt sample $sample"
        lappend rows [list $where [value function_mismatch $where] \
            [figure notch $where loss_db] [value gap_spread_mismatch $where 1]]
    }
    bench::table {Corner {Rejection at fs, dB} {Loss at 1.5 fs, dB} {Gap spread, ps}} $rows
}

proc results::mixing_table {} {
    set rows {}
    foreach sample {1 2 3 4 5} {
        set where "tt sample $sample"
        lappend rows [list $where [figure mixing $where code 0] [value harmonic_mixing $where 1]]
    }
    bench::table {Sample {Code kept} {Largest product (stretch), dBc}} $rows
}

# Worst clock line of each band and fs, with its line number k, after trim
proc results::leakage_table {} {
    variable corners
    set rows {}
    set places {}
    foreach corner $corners {
        lappend places $corner trim $corner {}
    }
    foreach sample {1 2 3 4 5} {
        lappend places "tt sample $sample" mixing "tt sample $sample" _mismatch
    }
    foreach {where bench label suffix} $places {
        set cells [list $label]
        foreach tag {fs100 fs250} {
            foreach band {low high} {
                lappend cells "[value leakage_${band}_${tag}${suffix} $where 1] ([figure $bench $where leakage_${band}_${tag}_line 0] fs)"
            }
        }
        lappend rows $cells
    }
    bench::table {Corner {100 MHz, k <= 9, dBm} {100 MHz, k >= 10, dBm} {250 MHz, k <= 9, dBm}
        {250 MHz, k >= 10, dBm}} $rows
}

# The estimate is printed as failed where N·D exceeds 1, which equation (12)
# does not cover
proc results::noise_figure {corner tag} {
    set found [figures model_trim $corner]
    if {![dict exists $found nf_${tag}_db]} {
        return "none (N·D over 1)"
    }
    number [dict get $found nf_${tag}_db] 2
}

# Equation (12) estimate at the kept code, from the trim on the model, beside
# the loss measured on the transistors after trim
proc results::noise_table {} {
    variable corners
    set rows {}
    foreach corner $corners {
        foreach tag {fs100 fs250} {
            lappend rows [list $corner [string range $tag 2 end] \
                [figure model_trim $corner rsw_kept_ohm] \
                [figure model_trim $corner nd_kept_$tag 4] \
                [noise_figure $corner $tag] \
                [figure trim $corner loss_${tag}_db]]
        }
    }
    bench::table {Corner {fs, MHz} {Rsw, ohm} N·D {NF estimate, dB} {Loss after trim, dB}} $rows
}

proc results::model_table {} {
    bench::table {Corner {Model, 100 MHz} {Transistors, 100 MHz} {Model, 250 MHz} {Transistors, 250 MHz}
        {Difference, dB}} [corner_rows {
        {figure model model_depth_fs100_db}
        {figure model transistor_depth_fs100_db}
        {figure model model_depth_fs250_db}
        {figure model transistor_depth_fs250_db}
        {value  model_agreement}
    }]
}

proc results::startup_table {} {
    bench::table {Corner {Release to ready, ns} {Bypass errors} {Order errors}} [corner_rows {
        {value startup_ready 1}
        {value startup_bypass 0}
        {value startup_order 0}
    }]
}

proc results::logic_table {} {
    set rows {}
    foreach {row parameter digits} {
        logic_bench       {Failed checks of the testbench}      0
        logic_reset       {Unknown outputs after reset}         0
        flow_setup_slack  {Worst setup slack, ns}               3
        flow_hold_slack   {Worst hold slack, ns}                3
        flow_violations   {Routing and design-rule violations}  0
    } {
        lappend rows [list $parameter [limit $row] [value $row tt $digits]]
    }
    bench::table {Parameter Limit Value} $rows
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

proc results::main {folder_name commit output} {
    variable folder
    set folder $folder_name
    read_values [file join $folder spec values.csv]
    read_limits [file join $::root signoff dantrap.toml]

    set text [string map [list @COMMIT@ $commit] {..
   results.rst  Written by scripts/results.tcl from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit @COMMIT@. The whole circuit is simulated with the core extracted
from its layout and every other block from its schematic, at the corners
below, and the model figures come from the real-number model with the
parameters measured at the same corner.

=======  ======================  =======  ===========================
Corner   Process                 Supply   Temperature, passives
=======  ======================  =======  ===========================
tt       typical                 1.20 V   27 C, typical
ss_cold  slow                    1.08 V   -40 C, worst-case
ff_hot   fast                    1.32 V   125 C, best-case
=======  ======================  =======  ===========================

5.1 After trim
--------------

The rows of the specification at every corner, after trim, are listed in
the table below. A dash marks a corner at which the specification does not
ask for the row. Supply power is taken at fs = 250 MHz and the IIP3 with
two tones 5 MHz apart at 1.5 fs at the default code 8, not the kept code.

}]
    append text [specification_table] \n\n
    append text {5.2 Before and after trim
--------------------------

Rejection at fs before trim (default code 8) and after trim, with the
codes kept on the transistors and on the model, is listed in the table
below. The trim runs at 1.2 V and 27 C on each process corner, and both
figures are taken at the corner's own supply and temperature. The figure
before trim is the model bench's own transistor run of the whole circuit
at the default code, so the trim bench does not run that code again.

}
    append text [trim_table] \n\n
    append text {5.3 Default code and mismatch
-----------------------------

The whole circuit at the default code and fs = 250 MHz, at every corner and
in five fixed-seed mismatch samples at tt, is listed in the table below.
The gap spread is the range of the eight handover gaps.

}
    append text [function_table] \n\n
    append text {The largest image of a 1.5 fs tone at 0.5 fs or 2.5 fs (harmonic
mixing), after each sample's own trim at fs = 250 MHz, is listed in the
table below.

}
    append text [mixing_table] \n\n
    append text {The clock lines that the macro sends back into the 50 ohm antenna port
are read from a run with no tone at the kept code, after trim, at every
corner and in every mismatch sample. Each line k fs up to 6 GHz is held to
the receiver spurious-emission limits of CEPT/ERC Recommendation 74-01,
-57 dBm below 1 GHz and -47 dBm from 1 GHz up. The notch tunes
continuously down to 100 MHz, so every line with k up to 9 is held to
-57 dBm at both fs. The worst line of each band is listed in the table
below with its k.

}
    append text [leakage_table] \n\n
    append text {5.4 Model against transistors
-----------------------------

Rejection at fs at the default code, from the real-number model and from
the whole transistor circuit at the same corner, is listed in the table
below. The specification allows 1.5 dB between them.

}
    append text [model_table] \n\n
    append text {The passband noise figure at 1.5 fs is estimated from equation (12) of
"Tunable N-Path Notch Filters for Blocker Suppression: Modeling and
Verification" (section IV-C), with the switch resistance and N·D that the
trim on the model measured at the kept code and the corner's own supply
and temperature. The estimates are listed in the table below beside the
insertion loss measured on the transistors after trim.

}
    append text [noise_table] \n\n
    append text {5.5 Start-up and control logic
------------------------------

The start-up testbench runs the whole circuit with ctrl as kit
standard-cell transistors, at fs = 250 MHz, from reset release until the
switches run in order. Its figures are listed in the table below.

}
    append text [startup_table] \n\n
    append text {ctrl is also run in Icarus around a behavioural model of the clock path
and switches, and placed and routed with the kit's stock OpenROAD flow and
timed at the slow and fast corners with a 5 % derate. Its figures are
listed in the table below.

}
    append text [logic_table] \n

    bench::write_file $output $text
}

if {[info script] ne $::argv0} {
    return
}
set command results::main
if {[lindex $argv 0] eq "--diff"} {
    source [file join $root scripts results_diff.tcl]
    set command results::diff_main
    set argv [lrange $argv 1 end]
    incr argc -1
}
if {$argc != 3} {
    puts stderr "usage: tclsh scripts/results.tcl ?--diff? RUN_FOLDER COMMIT OUTPUT"
    exit 2
}
if {[catch {$command {*}$argv} message]} {
    puts stderr $message
    exit 1
}
