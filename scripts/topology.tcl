#-------------------------------------------------------------------------------
# topology.tcl  Differential switch structures at tt and 100 MHz
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

namespace eval topology {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable out    [file join $root build topology]
    variable config signoff/dantrap.toml
    variable corner tt
    variable fs     100e6
    variable code   8
    variable settle 60e-9
    variable most_jobs 2

    # Deck name, description, switches and capacitor of each structure
    variable structures {
        single_pair {{Two single-ended sets}   16 {7 pF}}
        one_set     {{One set}                 16 {7 pF}}
        in_out_sets {{Input and output sets}   32 {16.3 pF}}
    }

    # The one set mixes its passband into images, so its loss at 1.5 fs lies
    # far above the limit that voids a run whose switches never close. The
    # limit is raised for it alone; its gates are still checked.
    variable loss_void {single_pair 6.0 one_set 30.0 in_out_sets 6.0}

    # Tone of each pair of runs. A tone at 3 fs lands on the images of the fs
    # tone, so it gets a pair of its own.
    variable sets {main {{fs}} third {{3*fs}}}
}

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

# A finite number; Tcl takes nan and inf as doubles
proc topology::is_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} finite] && $finite}
}

# S21 in dB at fs, 1.5 fs, 2 fs and 3 fs and the larger image, from the
# figures of the main pair and the rejection of the 3 fs pair. The image is
# given against the tone at the output (dBc, as the bench reads it) and
# referred to a thru like S21.
proc topology::figures {pair rejection_third} {
    foreach key {rejection loss loss_second image_low image_high} {
        if {![dict exists $pair $key] || ![is_number [dict get $pair $key]]} {
            error "topology: the main pair gives no number for $key"
        }
    }
    if {![is_number $rejection_third]} {
        error "topology: the 3 fs pair gives '$rejection_third', no number"
    }
    set image [measure::worst [list [dict get $pair image_low] [dict get $pair image_high]] max]
    dict create \
        fs         [expr {-[dict get $pair rejection]}] \
        pass       [expr {-[dict get $pair loss]}] \
        second     [expr {-[dict get $pair loss_second]}] \
        third      [expr {-$rejection_third}] \
        image      $image \
        image_thru [expr {$image - [dict get $pair loss]}]
}

proc topology::analyse {name vdd} {
    variable out
    variable fs
    variable settle
    variable loss_void
    bench::use_macro diff
    set bench::gates {gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7}
    set bench::loss_void_db [dict get $loss_void $name]

    set folder [file join $out $name main]
    set pair [bench::analyse_pair [file join $folder phase0.dat] [file join $folder phase180.dat] \
        [list [file join $folder run.log]] $fs $settle [bench::window $fs] $vdd]
    set folder [file join $out $name third]
    set third [expr {3.0 * $fs}]
    set rejection [bench::analyse_offset [file join $folder phase0.dat] [file join $folder phase180.dat] \
        [list [file join $folder run.log]] $third $fs $settle [bench::offset_window $third $fs] $vdd]
    figures $pair $rejection
}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

# Lines of signoff's run.sp before its cells: models, options, .temp, vdd
proc topology::header {path corner} {
    bench::run_header $path [list "^\\.lib\\s.*\\smos_$corner\\s*\$" ".lib mos_$corner" \
        {^\.options?\s.*\mseed=\d+} "fixed seed" {^\.temp\s+\S+} ".temp" {^\.param\s+vdd\s*=} ".param vdd"] topology
}

# CPU seconds of a finished run
proc topology::run_cost {folder} {
    set path [file join $folder cpu.txt]
    set text [bench::read_file $path "topology: the run in $folder left no cpu.txt"]
    set cpu [lindex [split [string trim $text] "\n"] end]
    if {![is_number $cpu]} {
        error "topology: no CPU seconds in $folder/cpu.txt"
    }
    return $cpu
}

#-------------------------------------------------------------------------------
# Record
#-------------------------------------------------------------------------------

proc topology::commit {} {
    variable root
    set head [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- cells benches sweeps/topology \
        scripts/topology.tcl scripts/bench.tcl scripts/measure.tcl]
    expr {$changed eq "" ? "commit $head" : "commit $head with changes not yet committed"}
}

# One table row, with failed in place of the figures of a structure that
# could not be read
proc topology::row {name results} {
    variable structures
    lassign [dict get $structures $name] description switches capacitor
    set row [list $description $switches $capacitor]
    foreach key {fs pass second third image image_thru} {
        if {[dict exists $results $name $key]} {
            lappend row [format %.1f [dict get $results $name $key]]
        } else {
            lappend row failed
        }
    }
    return $row
}

proc topology::record {path source vdd celsius results failures cpu} {
    variable loss_void
    variable corner
    variable code
    variable settle
    variable fs
    variable structures
    set text [list ".. Generated by make topology from $source, at corner $corner." \
        ".. Edits are lost when the target runs again." "" \
        "Topology of the differential version" \
        "====================================" ""]
    foreach paragraph [list \
        "Three switch structures of the differential notch were simulated on the\
         kit's transistor models at $corner ([format %.2f $vdd] V, [format %g $celsius] C), with\
         fs = [format %g [expr {$fs / 1e6}]] MHz and trim code $code, from the schematics. Each is driven by the\
         phase path of the differential notch cell (clock buffer, divider, trim DAC,\
         pulse shapers and differential gate drivers) in the differential fixture,\
         with the two source lines in anti-phase and 50 ohm on each line." \
        "The two single-ended sets are two single-ended cores, that of the minus line\
         with its gates four phases later. The one set has sixteen switches:\
         capacitor k (7 pF) takes in_p in phase k and in_n in phase k+4, and the\
         output plates of capacitors 0 to 3 sit on out_p and those of 4 to 7 on\
         out_n. Both take the switch (100 um) and the last stage of the single-ended\
         core for every switch. The input and output sets are the product core, with\
         88 um switches and 16.3 pF capacitors." \
        "Each structure ran two pairs of runs with the tone at 0 and 180 degrees,\
         after a settle of [format %g [expr {$settle * 1e9}]] ns and over a window of two periods of fs. The\
         first pair carries the tone at fs beside passband tones at 1.5 fs and 2 fs.\
         The second carries it at 3 fs, whose response would otherwise fall on the\
         images of the fs tone. S21 is differential and referred to a thru. The image\
         is the larger of those of the 1.5 fs tone at 0.5 fs and 2.5 fs, given\
         against that tone at the output (dBc) and, like S21, referred to a thru\
         (dB). As in the notch testbench, a loss at 1.5 fs over\
         [format %g [dict get $loss_void single_pair]] dB voids a run, because it means that the switches do not close,\
         except for the one set, which mixes its passband into images and is allowed\
         [format %g [dict get $loss_void one_set]] dB. The figures are given in the table below."] {
        lappend text [bench::fill $paragraph 78] ""
    }
    set rows [lmap name [dict keys $structures] {row $name $results}]
    lappend text [bench::table {Structure Switches C "fs, dB" "1.5 fs, dB" "2 fs, dB" "3 fs, dB" "Image, dBc" "Image, dB"} $rows] ""
    lappend text [bench::fill [format "The %d runs that finished took %.0f CPU seconds in all, one ngspice thread\
        each." [dict size $cpu] [tcl::mathop::+ 0 {*}[dict values $cpu]]] 78]
    if {[llength $failures] > 0} {
        lappend text "" "The structures below could not be read, so the check failed." ""
        foreach failure $failures {
            lappend text "- $failure"
        }
    }
    bench::write_file $path "[join $text \n]\n"
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

proc topology::main {jobs} {
    variable root
    variable out
    variable config
    variable corner
    variable fs
    variable code
    variable settle
    variable most_jobs
    variable structures
    variable sets
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $most_jobs} {
        error "topology: jobs must be 1 to $most_jobs, not '$jobs'"
    }
    set source [commit]
    file delete -force $out
    file mkdir $out

    # Corner header from a short signoff run
    set folder [file join $out signoff]
    if {[catch {exec sh -c "cd '$root' && signoff sim $config divider --corner $corner --samples 0 --schematic --out '$folder'" \
            > [file join $out signoff.log] 2>@1}]} {
        error "topology: signoff sim divider failed, see build/topology/signoff.log"
    }
    set header [header [file join $folder spec divider $corner run.sp] $corner]
    set vdd [bench::header_value $header {^\.param\s+vdd\s*=\s*(\S+)} topology]
    set celsius [bench::header_value $header {^\.temp\s+(\S+)} topology]

    set folders {}
    foreach name [dict keys $structures] {
        dict for {pair tone} $sets {
            set run [file join $out $name $pair]
            bench::write_deck $run [file join $root sweeps topology $name.sp] $header $root \
                [dict create fs $fs code $code settle $settle tone_freq $tone]
            lappend folders $run
        }
    }
    puts "topology: [llength $folders] ngspice runs, $jobs at a time"
    bench::run_pool $folders -jobs $jobs -timed 1 -tool topology -crashed crashed \
        -spiceinit [file join $folder spice .spiceinit]

    set failures [lmap run $crashed {format "topology: ngspice failed in %s" $run}]
    set cpu [dict create]
    foreach run $folders {
        if {$run in $crashed} {
            continue
        }
        if {[catch {run_cost $run} seconds]} {
            lappend failures $seconds
        } else {
            dict set cpu [file tail [file dirname $run]]/[file tail $run] $seconds
        }
    }
    set results [dict create]
    foreach name [dict keys $structures] {
        if {[catch {analyse $name $vdd} figures]} {
            lappend failures "$name: $figures"
        } else {
            dict set results $name $figures
        }
    }
    dict for {run seconds} $cpu {
        puts [format "%-20s %8.1f CPU s" $run $seconds]
    }
    dict for {name figures} $results {
        puts [format "%-12s S21 %7.2f %7.2f %7.2f %7.2f dB, image %7.2f dBc %7.2f dB" $name \
            {*}[lmap key {fs pass second third image image_thru} {dict get $figures $key}]]
    }
    record [file join $root doc topology.rst] $source $vdd $celsius $results $failures $cpu
    if {[llength $failures] > 0} {
        error "topology: [join $failures {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {topology::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
