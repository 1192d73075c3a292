#-------------------------------------------------------------------------------
# gap_budget.tcl  Mismatch budget of the handover gaps
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

namespace eval gap {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable paths     8
    variable jobs      3

    # Steps of the sensitivity runs, one a run
    variable shift_vt  0.010
    variable shift_l   2e-9
    variable shift_w   4e-9
}

#-------------------------------------------------------------------------------
# Numbers and devices
#-------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix (2u, 0.13u, 1e-9, 3meg)
proc gap::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "gap: '$text' is no number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    if {![dict exists $scales $suffix]} {
        error "gap: '$text' has an unknown scale '$suffix'"
    }
    expr {$mantissa * [dict get $scales $suffix]}
}

# One MOS line of a cell: name, drain, gate, source, bulk, model, w, l, ng
proc gap::parse_device {line} {
    set text [string trim [regsub {\s\$.*$} $line ""]]
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] < 6 || ![regexp {^sg13_lv_([np])mos$} [lindex $words 5] -> type]} {
        error "gap: no sg13_lv MOS on the line '$line'"
    }
    lassign $words name drain gate source bulk model
    set device [dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model type ${type}mos ng 1 extra {}]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "gap: '$word' on the line of $name is no parameter"
        }
        switch -- [string tolower $key] {
            w       { dict set device w [number $value] }
            l       { dict set device l [number $value] }
            ng      { dict set device ng [expr {int([number $value])}] }
            default { dict lappend device extra $word }
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "gap: $name has no $key"
        }
    }
    return $device
}

proc gap::device_line {device} {
    set words [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model] \
        [format w=%.6e [dict get $device w]] [format l=%.6e [dict get $device l]] \
        ng=[dict get $device ng] {*}[dict get $device extra]]
    join $words " "
}

# The line of device in a cell's text, which must hold it exactly once
proc gap::find_line {text name} {
    set lines [split $text "\n"]
    set found [lsearch -all -regexp -nocase $lines "^\\s*[string map {. \\.} $name]\\s"]
    if {[llength $found] != 1} {
        error "gap: the cell holds $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc gap::device {text name} {
    set lines [split $text "\n"]
    parse_device [lindex $lines [find_line $text $name]]
}

# Lines that stand for one device with its threshold raised, its channel
# longer or its width larger. A raised threshold is a source in series with
# the gate, which lowers the gate of an nMOS and raises that of a pMOS, so
# either device conducts less.
proc gap::perturbed_lines {device kind} {
    variable shift_vt
    variable shift_l
    variable shift_w
    set name [dict get $device name]
    switch -- $kind {
        vt {
            set inner gshift_$name
            set outer [dict get $device gate]
            dict set device gate $inner
            if {[dict get $device type] eq "nmos"} {
                set source [format "vshift_%s %s %s dc %.6g" $name $outer $inner $shift_vt]
            } else {
                set source [format "vshift_%s %s %s dc %.6g" $name $inner $outer $shift_vt]
            }
            return [list [device_line $device] $source]
        }
        l {
            dict set device l [expr {[dict get $device l] + $shift_l}]
            return [list [device_line $device]]
        }
        w {
            dict set device w [expr {[dict get $device w] + $shift_w}]
            return [list [device_line $device]]
        }
    }
    error "gap: unknown perturbation '$kind'"
}

proc gap::perturb_cell {text name kind} {
    set lines [split $text "\n"]
    set index [find_line $text $name]
    set device [parse_device [lindex $lines $index]]
    join [lreplace $lines $index $index {*}[perturbed_lines $device $kind]] "\n"
}

# A copy of a cell under another subcircuit name
proc gap::rename_cell {text old new} {
    set lines {}
    set opened 0
    set closed 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$old\\s" $line]} {
            regsub -nocase "^(\\.subckt\\s+)$old" $line "\\1$new" line
            incr opened
        } elseif {[regexp -nocase "^\\.ends\\s+$old\\s*$" $line]} {
            set line ".ends $new"
            incr closed
        }
        lappend lines $line
    }
    if {$opened != 1 || $closed != 1} {
        error "gap: the text does not hold one subcircuit $old"
    }
    join $lines "\n"
}

#-------------------------------------------------------------------------------
# Kit mismatch
#-------------------------------------------------------------------------------

# The .param lines of the kit's MOS mismatch library: threshold and current
# factor per square root of area (V um and um), and the absolute width and
# length draws (m)
proc gap::kit_sigmas {path} {
    set text [bench::read_file $path "gap: no mismatch library at $path"]
    set sigmas [dict create]
    foreach type {nmos pmos} {
        foreach key {delvto factuo dw dl} {
            set pattern "(?n)^\\.param\\s+sg13g2_lv_${type}_${key}_mm\\s*=\\s*(\\S+)\\s*$"
            set found [regexp -all -inline -- $pattern $text]
            if {[llength $found] != 2} {
                error "gap: $path gives sg13g2_lv_${type}_${key}_mm [expr {[llength $found] / 2}] times, not once"
            }
            set value [number [lindex $found 1]]
            if {$value <= 0} {
                error "gap: $path gives sg13g2_lv_${type}_${key}_mm as $value"
            }
            dict set sigmas $type $key $value
        }
    }
    return $sigmas
}

#-------------------------------------------------------------------------------
# Arithmetic
#-------------------------------------------------------------------------------

proc gap::rss {values} {
    if {[llength $values] == 0} {
        error "gap: root sum of squares of nothing"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "gap: '$value' is no number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# Change of each gap from the nominal run to a perturbed one
proc gap::changes {nominal perturbed} {
    if {[llength $nominal] != [llength $perturbed] || [llength $nominal] == 0} {
        error "gap: [llength $nominal] nominal gaps against [llength $perturbed] perturbed"
    }
    lmap a $nominal b $perturbed {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "gap: gap '$a' or '$b' is no number"
        }
        expr {$b - $a}
    }
}

# Standard deviations of one device's draws: threshold (V), relative current
# factor, length and width (m), from the kit's figures and its drawn area
proc gap::device_sigmas {sigmas type w l} {
    if {![dict exists $sigmas $type]} {
        error "gap: no mismatch figures for $type"
    }
    if {$w <= 0 || $l <= 0} {
        error "gap: device of $w by $l"
    }
    set area [expr {sqrt($w * $l * 1e12)}]
    dict create \
        vt     [expr {[dict get $sigmas $type delvto] / $area}] \
        factor [expr {[dict get $sigmas $type factuo] / $area}] \
        l      [dict get $sigmas $type dl] \
        w      [dict get $sigmas $type dw]
}

# Gap change at one sigma of each draw, from the changes for the steps of the
# runs (vt, l and w, each a list over the gaps it touches). The current factor
# is taken as the width change that moves the current alike: a relative change
# sigma of the factor is a width change sigma*W.
proc gap::terms {changes sigmas w} {
    variable shift_vt
    variable shift_l
    variable shift_w
    foreach key {vt l w} {
        if {![dict exists $changes $key]} {
            error "gap: no $key run for the device"
        }
    }
    set scale [dict create \
        vt     [expr {[dict get $sigmas vt] / $shift_vt}] \
        factor [expr {[dict get $sigmas factor] * $w / $shift_w}] \
        l      [expr {[dict get $sigmas l] / $shift_l}] \
        w      [expr {[dict get $sigmas w] / $shift_w}]]
    set run [dict create vt vt factor w l l w w]
    set terms [dict create]
    dict for {term key} $run {
        dict set terms $term [lmap change [dict get $changes $key] {expr {$change * [dict get $scale $term]}}]
    }
    return $terms
}

# A device's share of the gap variance, averaged over the eight gaps: copies
# is how many like devices the macro holds, each moving the gaps in terms
proc gap::share {terms copies} {
    variable paths
    set squares {}
    dict for {term values} $terms {
        lappend squares [rss $values]
    }
    expr {sqrt(double($copies) / $paths) * [rss $squares]}
}

# Index of the largest magnitude, the first one on a tie
proc gap::largest {values} {
    if {[llength $values] == 0} {
        error "gap: largest of nothing"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "gap: '$value' is no number"
        }
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Rows (dicts with a share) in falling order of share. lsort is a merge
# sort, so equal shares keep the order given.
proc gap::ranked {rows} {
    foreach row $rows {
        if {![dict exists $row share] || ![string is double -strict [dict get $row share]]} {
            error "gap: a row has no share"
        }
    }
    lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a share] < [dict get $b share] ? -1 : [dict get $a share] > [dict get $b share]}
    }}} $rows
}

#-------------------------------------------------------------------------------
# Waveforms
#-------------------------------------------------------------------------------

# Gaps of each of the periods after the settle, in seconds, from gates.dat
proc gap::read_gaps {path fs settle periods vdd} {
    variable paths
    set columns [measure::read_wrdata $path]
    set times [dict get $columns time]
    set gates {}
    for {set k 0} {$k < $paths} {incr k} {
        set name v(xcore.g$k)
        if {![dict exists $columns $name]} {
            error "gap: $path has no column $name"
        }
        lappend gates [dict get $columns $name]
    }
    set period [expr {1.0 / $fs}]
    set result {}
    for {set n 0} {$n < $periods} {incr n} {
        set start [expr {$settle + $n * $period}]
        lappend result [measure::handover_gaps $times $gates [expr {0.5 * $vdd}] $start [expr {$start + $period}]]
    }
    return $result
}

# Slew (V/s) and sense of the last crossing of threshold at or before a
# time, from the two samples around it. A crossing within a femtosecond of
# the time counts, so a gate's own edge is found at its own crossing.
proc gap::slew_before {times values threshold before} {
    set found {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous tp vp
            if {($vp < $threshold) != ($v < $threshold) && $t > $tp} {
                set crossing [expr {$tp + ($threshold - $vp) * ($t - $tp) / ($v - $vp)}]
                if {$crossing > $before + 1e-15} {
                    break
                }
                set found [list [expr {abs($v - $vp) / ($t - $tp)}] [expr {$v > $vp ? "rise" : "fall"}]]
            }
        }
        set previous [list $t $v]
    }
    if {$found eq {}} {
        error "gap: no crossing of $threshold before $before"
    }
    return $found
}

# Gate edges: the fall of gate k and the rise of gate k+1 that end gap k, in
# the last measured period
proc gap::gap_edges {times gates threshold start stop} {
    variable paths
    set edges {}
    for {set k 0} {$k < $paths} {incr k} {
        set next [expr {($k + 1) % $paths}]
        set falls [lmap t [measure::crossings $times [lindex $gates $k] $threshold fall] {
            expr {$t >= $start && $t < $stop ? $t : [continue]}
        }]
        if {[llength $falls] != 1} {
            error "gap: gate $k falls [llength $falls] times in one period"
        }
        set fall [lindex $falls 0]
        set rise {}
        foreach t [measure::crossings $times [lindex $gates $next] $threshold rise] {
            if {$rise eq {} || abs($t - $fall) < abs($rise - $fall)} {
                set rise $t
            }
        }
        lappend edges [list $fall $rise]
    }
    return $edges
}

#-------------------------------------------------------------------------------
# Operating point of the DAC copies
#-------------------------------------------------------------------------------

# Voltages of the nodes nbias_0 .. nbias_(count-1) from an ngspice print
proc gap::read_bias {path count} {
    set text [bench::read_file $path "gap: no operating-point log $path"]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set found [regexp -all -inline -nocase -- "(?n)^\\s*(?:v\\()?nbias_$k\\)?\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "gap: $path gives nbias_$k [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "gap: $path gives nbias_$k as '$value'"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

#-------------------------------------------------------------------------------
# Devices of the study
#-------------------------------------------------------------------------------

namespace eval gap {
    variable fs          250e6
    variable code        8
    variable corner      tt
    variable settle      12e-9
    variable periods     3
    variable reference   60e-9
    variable config      signoff/dantrap.toml

    # Paths and counter stages that take one device each in a run. Their gap
    # pairs do not overlap, and the gaps they leave free show what else moved.
    variable run_paths   {1 3 5}
    variable run_stages  {0 1 2}
    variable free_paths  {6 7}
    variable free_stages {3 7}

    # Intermediate stack nodes, named by the output whose edge they decide
    variable stack_nodes [dict create \
        pulse_shaper {nsw ramp nor_mid out} \
        gate_driver  {nor_mid nor}]
}

proc gap::read_text {path} {
    bench::read_file $path "gap: cannot read $path"
}

proc gap::mos_names {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(x\S+)\s.*\ssg13_lv_[np]mos\s} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Device types: cell, name (# for the path or stage digit), group and copies
proc gap::device_types {cells} {
    set types {}
    foreach cell {pulse_shaper gate_driver} {
        foreach name [mos_names [dict get $cells $cell]] {
            lappend types [dict create cell $cell name $name group path copies 8]
        }
    }
    foreach name {xlast#_p xlast#_n} {
        lappend types [dict create cell core name $name group path copies 8]
    }
    foreach name {xmpm# xmnm# xmpq# xmnq# xmpt# xmnt# xmpb# xmnb# xmpx# xmnx# xmpy# xmny#} {
        lappend types [dict create cell divider name $name group stage copies 4]
    }
    foreach name [mos_names [dict get $cells trim_dac]] {
        lappend types [dict create cell trim_dac name $name group dac copies 1]
    }
    return $types
}

proc gap::instance {type where} {
    string map [list # $where] [dict get $type name]
}

# Gaps that a device at a path or counter stage decides, leading edge or
# rising counter edge first
proc gap::owned_gaps {group where} {
    variable paths
    switch -- $group {
        path  { return [list [expr {($where + $paths - 1) % $paths}] $where] }
        stage { return [list $where [expr {$where + $paths / 2}]] }
    }
    error "gap: no gaps owned by group $group"
}

#-------------------------------------------------------------------------------
# Netlist copies
#-------------------------------------------------------------------------------

# The cells with the perturbations applied, each a dict of cell, instance,
# kind and path. Shapers and drivers become eight subcircuits, one a path.
proc gap::cells_copy {cells perturbations} {
    variable paths
    set texts [dict create]
    foreach cell {tspc_dff clock_buffer divider trim_dac core bias} {
        dict set texts $cell [dict get $cells $cell]
    }
    for {set k 0} {$k < $paths} {incr k} {
        dict set texts pulse_shaper_path$k [rename_cell [dict get $cells pulse_shaper] pulse_shaper pulse_shaper_path$k]
        dict set texts gate_driver_path$k [rename_cell [dict get $cells gate_driver] gate_driver gate_driver_path$k]
    }
    foreach change $perturbations {
        set key [dict get $change cell]
        if {$key in {pulse_shaper gate_driver}} {
            append key _path[dict get $change path]
        }
        set text [dict get $texts $key]
        if {[dict get $change kind] eq "bias"} {
            set text [shift_output $text]
        } else {
            set text [perturb_cell $text [dict get $change instance] [dict get $change kind]]
        }
        dict set texts $key $text
    }
    set lines [list "* cells_copy.spice  Written by scripts/gap_budget.tcl, not a product netlist"]
    dict for {key text} $texts {
        lappend lines "" $text
    }
    join $lines "\n"
}

# The DAC with its nbias pin held 10 mV above the node that its diode sets
proc gap::shift_output {text} {
    variable shift_vt
    set pattern {(?n)^(\.subckt\s+trim_dac\s+\S+\s+\S+\s+\S+\s+\S+\s+)nbias(\s)}
    if {[regsub $pattern $text "\\1nbias_pin\\2" text] != 1} {
        error "gap: trim_dac has no nbias pin in fifth place"
    }
    set line [format "vshift_nbias nbias_pin nbias dc %.6g" $shift_vt]
    if {[regsub {(?n)^(\.ends\s+trim_dac\s*)$} $text "$line\n\\1" text] != 1} {
        error "gap: trim_dac has no .ends line"
    }
    return $text
}

# A deck: its title, the corner's header from signoff, then its body with
# the settle and the number of periods set
proc gap::write_run {folder deck header files {settings {}}} {
    file delete -force $folder
    file mkdir $folder
    set lines [split [read_text $deck] "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    dict for {name value} $settings {
        if {[regsub "(?n)^\\.param\\s+$name\\s*=.*$" $body [format ".param %-8s = %s" $name $value] body] != 1} {
            error "gap: $deck has no .param $name line"
        }
    }
    bench::write_file [file join $folder run.sp] [join [list [lindex $lines 0] {*}$header $body] "\n"]
    dict for {name text} $files {
        bench::write_file [file join $folder $name] $text
    }
}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

proc gap::cpu_seconds {folder} {
    set text [string trim [read_text [file join $folder cpu.txt]]]
    if {![string is double -strict $text]} {
        error "gap: no CPU time in $folder/cpu.txt"
    }
    return $text
}

# Gaps of a finished transient run, each period a list, in seconds
proc gap::run_gaps {folder settle periods vdd} {
    variable fs
    measure::check_log [file join $folder run.log]
    read_gaps [file join $folder gates.dat] $fs $settle $periods $vdd
}

# Lines of signoff's run.sp of a bench before its cells, with the models,
# .temp and the supply
proc gap::corner_header {path} {
    bench::run_header $path {{^\.lib\s.*\smos_tt\s*$} ".lib mos_tt" {^\.temp\s} ".temp"
        {^\.param\s+vdd\s*=} ".param vdd"} gap
}

proc gap::header_vdd {header} {
    foreach line $header {
        if {[regexp {^\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
            return [number $value]
        }
    }
    error "gap: the header gives no vdd"
}

#-------------------------------------------------------------------------------
# Study
#-------------------------------------------------------------------------------

# Perturbation items in groups of the given places, one run a group
proc gap::groups {items places} {
    set runs {}
    set count [llength $places]
    for {set first 0} {$first < [llength $items]} {incr first $count} {
        set run {}
        foreach item [lrange $items $first [expr {$first + $count - 1}]] where $places {
            if {$item ne {}} {
                dict set item where $where
                lappend run $item
            }
        }
        lappend runs $run
    }
    return $runs
}

proc gap::perturbation {item} {
    set type [dict get $item type]
    dict create cell [dict get $type cell] instance [instance $type [dict get $item where]] \
        kind [dict get $item kind] path [dict get $item where]
}

proc gap::commit_of {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "gap: no commit of $root"
    }
    set dirty [exec git -C $root status --porcelain -- cells benches/gap_budget.sp benches/gap_budget_dac.sp scripts/gap_budget.tcl scripts/measure.tcl]
    dict create head $head cells [exec git -C $root log -1 --format=%h -- cells] dirty [expr {$dirty ne ""}]
}

# Corner header and models from a short signoff run, the kit's mismatch
# figures and the cells
proc gap::setup {out} {
    variable root
    variable config
    variable corner
    set folder [file join $out signoff]
    set status [catch {
        exec sh -c "cd '$root' && exec /usr/bin/time -f %U -o '$out/signoff_cpu.txt' signoff sim $config divider --corner $corner --samples 0 --schematic --out '$folder'" \
            >[file join $out signoff.log] 2>@1
    }]
    if {$status} {
        error "gap: signoff sim divider failed, see build/gap_budget/signoff.log"
    }
    inputs $out
}

proc gap::inputs {out} {
    variable root
    variable corner
    set folder [file join $out signoff]
    set header [corner_header [file join $folder spec divider $corner run.sp]]
    set spiceinit [file join $folder spice .spiceinit]
    if {![file readable $spiceinit]} {
        error "gap: no .spiceinit at $spiceinit"
    }
    set cells [dict create]
    foreach cell {tspc_dff clock_buffer divider trim_dac core bias pulse_shaper gate_driver} {
        dict set cells $cell [read_text [file join $root cells $cell.spice]]
    }
    dict create header $header spiceinit $spiceinit vdd [header_vdd $header] cells $cells \
        kit [kit_sigmas [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]]
}

# Transient runs (nominal, reference settle, sensitivities, bias step) and
# the perturbed DAC copies of the operating point
proc gap::plan {inputs} {
    variable settle
    variable periods
    variable reference
    variable run_paths
    variable run_stages
    set types [device_types [dict get $inputs cells]]
    set runs [dict create]
    dict set runs nominal [dict create perturbations {} items {} periods $periods settle $settle]
    dict set runs reference [dict create perturbations {} items {} periods 1 settle $reference]
    foreach group {path stage} places [list $run_paths $run_stages] {
        set items {}
        foreach type $types {
            if {[dict get $type group] eq $group} {
                foreach kind {vt l w} {
                    lappend items [dict create type $type kind $kind]
                }
            }
        }
        set index 0
        foreach run [groups $items $places] {
            dict set runs ${group}_[incr index] [dict create perturbations [lmap item $run {perturbation $item}] \
                items $run periods 1 settle $settle]
        }
    }
    dict set runs bias [dict create perturbations [list [dict create cell trim_dac kind bias]] items {} periods 1 settle $settle]

    set dac [dict get $inputs cells trim_dac]
    set copies [list "* dac_copies.spice  Written by scripts/gap_budget.tcl, not a product netlist" \
        [rename_cell $dac trim_dac trim_dac_0] "xdac_0 trim0 trim1 trim2 trim3 nbias_0 vdd 0 trim_dac_0"]
    set index 0
    set dac_items {}
    foreach type $types {
        if {[dict get $type group] ne "dac"} {
            continue
        }
        foreach kind {vt l w} {
            incr index
            lappend copies "" [rename_cell [perturb_cell $dac [dict get $type name] $kind] trim_dac trim_dac_$index] \
                "xdac_$index trim0 trim1 trim2 trim3 nbias_$index vdd 0 trim_dac_$index"
            lappend dac_items [dict create type $type kind $kind index $index]
        }
    }
    dict create types $types runs $runs dac_items $dac_items dac_copies [join $copies "\n"]
}

proc gap::write_runs {out inputs plan} {
    variable root
    set deck [file join $root benches gap_budget.sp]
    set folders {}
    dict for {name run} [dict get $plan runs] {
        set folder [file join $out runs $name]
        write_run $folder $deck [dict get $inputs header] \
            [dict create cells_copy.spice [cells_copy [dict get $inputs cells] [dict get $run perturbations]]] \
            [dict create settle [dict get $run settle] periods [dict get $run periods]]
        lappend folders $folder
    }
    set folder [file join $out runs dac]
    write_run $folder [file join $root benches gap_budget_dac.sp] [dict get $inputs header] \
        [dict create dac_copies.spice [dict get $plan dac_copies]]
    lappend folders $folder
    return $folders
}

# Sensitivities, shares and slews from the finished runs of the plan
proc gap::analyse {out inputs plan} {
    variable settle
    variable periods
    variable paths
    variable reference
    variable free_paths
    variable free_stages
    variable shift_vt
    variable fs
    set vdd [dict get $inputs vdd]
    set cells [dict get $inputs cells]
    set runs [dict get $plan runs]

    # Nominal gaps, settled against the reference
    set nominal [run_gaps [file join $out runs nominal] $settle $periods $vdd]
    set long [lindex [run_gaps [file join $out runs reference] $reference 1 $vdd] 0]
    set settled [lindex $nominal end]
    set settle_error [lmap a $settled b $long {expr {abs($a - $b)}}]
    set base [lindex $nominal 0]

    # Path and stage devices
    set changes [dict create]
    set floor {}
    dict for {name run} $runs {
        if {[llength [dict get $run items]] == 0} {
            continue
        }
        set moved [changes $base [lindex [run_gaps [file join $out runs $name] $settle 1 $vdd] 0]]
        foreach k [expr {[string match path_* $name] ? $free_paths : $free_stages}] {
            lappend floor [lindex $moved $k]
        }
        foreach item [dict get $run items] {
            set type [dict get $item type]
            set owned [owned_gaps [dict get $type group] [dict get $item where]]
            dict set changes [dict get $type name] [dict get $item kind] [lmap k $owned {lindex $moved $k}]
        }
    }

    # DAC devices through the shared bias
    set bias_step [changes $base [lindex [run_gaps [file join $out runs bias] $settle 1 $vdd] 0]]
    set dac_log [file join $out runs dac run.log]
    measure::check_log $dac_log
    set voltages [read_bias $dac_log [expr {[llength [dict get $plan dac_items]] + 1}]]
    set bias_nominal [lindex $voltages 0]
    foreach item [dict get $plan dac_items] {
        set step [expr {[lindex $voltages [dict get $item index]] - $bias_nominal}]
        dict set changes [dict get $item type name] [dict get $item kind] \
            [lmap change $bias_step {expr {$change * $step / $shift_vt}}]
    }

    # Shares and slews
    set nodes [dict merge [measure::read_wrdata [file join $out runs nominal nodes.dat]] \
        [measure::read_wrdata [file join $out runs nominal gates.dat]]]
    set gates [lmap k [indices $paths] {dict get $nodes v(xcore.g$k)}]
    set last [expr {$settle + ($periods - 1) / $fs}]
    set edges [gap_edges [dict get $nodes time] $gates [expr {0.5 * $vdd}] $last [expr {$last + 1.0 / $fs}]]
    set rows {}
    foreach type [dict get $plan types] {
        set name [dict get $type name]
        set where [expr {[dict get $type group] eq "stage" ? 0 : 1}]
        set device [device [dict get $cells [dict get $type cell]] [instance $type $where]]
        set sigmas [device_sigmas [dict get $inputs kit] [dict get $device type] [dict get $device w] [dict get $device l]]
        set terms [terms [dict get $changes $name] $sigmas [dict get $device w]]
        set row [dict create type $type device $device sigmas $sigmas terms $terms \
            changes [dict get $changes $name] share [share $terms [dict get $type copies]]]
        if {[dict get $type group] ne "dac"} {
            lassign [decided_edge $type $device $terms $edges $nodes $vdd] node slew sense gap_index
            dict set row node $node
            dict set row slew [list $slew $sense]
            dict set row gap_index $gap_index
        }
        lappend rows $row
    }
    dict create nominal $nominal settled $settled long $long settle_error $settle_error \
        rows [ranked $rows] floor $floor bias_step $bias_step bias_nominal $bias_nominal
}

# The largest path and stage devices at three places at once over three
# periods, and the largest DAC device directly
proc gap::check_runs {rows} {
    variable run_paths
    variable run_stages
    set checks [dict create]
    foreach group {path stage dac} places [list $run_paths $run_stages 0] {
        foreach row $rows {
            if {[dict get $row type group] eq $group} {
                set type [dict get $row type]
                break
            }
        }
        dict set checks check_$group [dict create type $type places $places \
            perturbations [lmap where $places {dict create cell [dict get $type cell] instance [instance $type $where] kind vt path $where}]]
    }
    return $checks
}

proc gap::main {} {
    variable root
    variable settle
    variable periods
    variable jobs
    set out [file join $root build gap_budget]
    file delete -force [file join $out runs]
    file mkdir $out
    set started [clock seconds]
    set commit [commit_of $root]

    set inputs [setup $out]
    set plan [plan $inputs]
    set folders [write_runs $out $inputs $plan]
    puts "gap-budget: [llength $folders] ngspice runs, $jobs at a time"
    bench::run_pool $folders -jobs $jobs -spiceinit [dict get $inputs spiceinit] -timed 1 -tool gap
    set study [analyse $out $inputs $plan]

    set checks [check_runs [dict get $study rows]]
    set folders {}
    dict for {name check} $checks {
        set folder [file join $out runs $name]
        write_run $folder [file join $root benches gap_budget.sp] [dict get $inputs header] \
            [dict create cells_copy.spice [cells_copy [dict get $inputs cells] [dict get $check perturbations]]] \
            [dict create settle $settle periods $periods]
        lappend folders $folder
    }
    puts "gap-budget: [llength $folders] check runs"
    bench::run_pool $folders -jobs $jobs -spiceinit [dict get $inputs spiceinit] -timed 1 -tool gap
    dict set study checks [check_results $out $inputs $checks [dict get $study nominal]]
    finish $out $study $commit $inputs $started
}

proc gap::check_results {out inputs checks nominal} {
    variable settle
    variable periods
    set results [dict create]
    dict for {name check} $checks {
        set measured [run_gaps [file join $out runs $name] $settle $periods [dict get $inputs vdd]]
        dict set results $name [dict merge $check [dict create moved [lmap before $nominal after $measured {changes $before $after}]]]
    }
    return $results
}

# CPU of every run, the study file and the document
proc gap::finish {out study commit inputs started} {
    variable root
    set cpu [expr {[string trim [read_text [file join $out signoff_cpu.txt]]]}]
    set count 1
    foreach folder [glob -directory [file join $out runs] -type d *] {
        set cpu [expr {$cpu + [cpu_seconds $folder]}]
        incr count
    }
    set study [dict merge $study [dict create commit $commit vdd [dict get $inputs vdd] kit [dict get $inputs kit] \
        cpu $cpu runs $count wall [expr {[clock seconds] - $started}]]]
    bench::write_file [file join $out study.txt] $study
    bench::write_file [file join $root doc gap_budget.rst] [document $study]
    puts [read_text [file join $root doc gap_budget.rst]]
}

# Whole numbers from 0 to count - 1
proc gap::indices {count} {
    set list {}
    for {set n 0} {$n < $count} {incr n} {
        lappend list $n
    }
    return $list
}

# Node, slew (V/s), sense and gap index (0 or 1 of the owned pair) of the
# edge a device decides, read from the nominal run in path 1 or stage 0
proc gap::decided_edge {type device terms edges nodes vdd} {
    variable stack_nodes
    set cell [dict get $type cell]
    set group [dict get $type group]
    set per_gap {}
    foreach index {0 1} {
        lappend per_gap [rss [lmap {term values} $terms {lindex $values $index}]]
    }
    set index [largest $per_gap]
    set node [dict get $device drain]
    if {[dict exists $stack_nodes $cell] && [dict exists [dict get $stack_nodes $cell] $node]} {
        set node [dict get $stack_nodes $cell $node]
    }
    switch -- $cell {
        pulse_shaper { set column [expr {$node eq "out" ? "p1" : "xshape1.$node"}] }
        gate_driver  { set column [expr {$node eq "out" ? "gb1" : "xdrive1.$node"}] }
        core         { set column xcore.$node }
        divider      { set column [expr {[string match q* $node] ? $node : "xdivider.$node"}] }
        default      { error "gap: no node column for cell $cell" }
    }
    if {$group eq "path"} {
        # Gap 0 ends on the rise of gate 1, and gap 1 starts on its fall
        set event [expr {$index == 0 ? [lindex $edges 0 1] : [lindex $edges 1 0]}]
    } else {
        set event [tcl::mathfunc::max {*}[lindex $edges [expr {$index == 0 ? 0 : 4}]]]
    }
    if {![dict exists $nodes v($column)]} {
        error "gap: the nominal run saved no v($column)"
    }
    lassign [slew_before [dict get $nodes time] [dict get $nodes v($column)] [expr {0.5 * $vdd}] $event] slew sense
    list $column $slew $sense $index
}

#-------------------------------------------------------------------------------
# Document
#-------------------------------------------------------------------------------

namespace eval gap {
    variable budget 4e-12
    variable cell_instance [dict create pulse_shaper xshape1 gate_driver xdrive1 core xcore divider xdivider trim_dac xdac]
}

proc gap::ps {seconds {digits 2}} {
    format %.${digits}f [expr {1e12 * $seconds}]
}

proc gap::ns {seconds} {
    format %.0f [expr {1e9 * $seconds}]
}

# Prose blocks and list items refilled to the width, tables and headings
# left as they are
proc gap::reflow {lines {width 76}} {
    set blocks {}
    set block {}
    foreach line [concat $lines {{}}] {
        if {$line eq ""} {
            if {[llength $block] > 0} {
                lappend blocks $block
            }
            set block {}
        } else {
            lappend block $line
        }
    }
    set result {}
    foreach block $blocks {
        set first [lindex $block 0]
        if {[regexp {^(=|\.\.)} $first] || ([llength $block] == 2 && [regexp {^[-=]+$} [lindex $block 1]])} {
            lappend result {*}$block ""
            continue
        }
        set items {}
        foreach line $block {
            if {[string match {\* *} $line] || [llength $items] == 0} {
                lappend items [string trim $line]
            } else {
                lset items end "[lindex $items end] [string trim $line]"
            }
        }
        foreach item $items {
            set indent [expr {[string match {\* *} $item] ? "  " : ""}]
            set line ""
            foreach word [split $item " "] {
                if {$line ne "" && [string length "$line $word"] > $width} {
                    lappend result $line
                    set line "$indent$word"
                } elseif {$line eq "" || $line eq $indent} {
                    append line $word
                } else {
                    append line " $word"
                }
            }
            lappend result $line
        }
        lappend result ""
    }
    return $result
}

proc gap::part {terms copies term} {
    variable paths
    expr {sqrt(double($copies) / $paths) * [rss [dict get $terms $term]]}
}

proc gap::document {study} {
    variable cell_instance
    variable budget
    variable settle
    variable reference
    variable periods
    variable paths
    variable fs
    variable code
    set commit [dict get $study commit]
    set rows [dict get $study rows]
    set kit [dict get $study kit]

    # Totals
    set path_squares 0.0
    set rise_squares 0.0
    set fall_squares 0.0
    set common_squares 0.0
    foreach row $rows {
        set group [dict get $row type group]
        set share [dict get $row share]
        switch -- $group {
            path {
                set path_squares [expr {$path_squares + $share ** 2}]
            }
            stage {
                dict for {term values} [dict get $row terms] {
                    set rise_squares [expr {$rise_squares + [lindex $values 0] ** 2}]
                    set fall_squares [expr {$fall_squares + [lindex $values 1] ** 2}]
                }
            }
            dac {
                set common_squares [expr {$common_squares + $share ** 2}]
            }
        }
    }
    set stage_squares [expr {0.5 * ($rise_squares + $fall_squares)}]
    set total [expr {sqrt($path_squares + $stage_squares)}]
    set total_rise [expr {sqrt($path_squares + $rise_squares)}]
    set total_fall [expr {sqrt($path_squares + $fall_squares)}]
    set verdict [expr {$total <= $budget ? "within" : "over"}]

    set lines [list \
        ".. Written by scripts/gap_budget.tcl (make gap-budget), do not edit." \
        ".. Run of commit [dict get $commit head], whose cells were last changed in commit [dict get $commit cells]."]
    if {[dict get $commit dirty]} {
        lappend lines ".. The files of the study held changes not yet committed."
    }
    lappend lines "" \
        "Gap mismatch budget" \
        "===================" "" \
        "The handover gap k is the time from switch k opening to switch k+1 closing," \
        "read where gates g0 to g7 of the core cross half the supply. Both edges of" \
        "a handover start on one counter edge, which reaches the two paths through" \
        "the true and complement outputs of one counter stage, and each path then" \
        "passes its pulse shaper, its gate driver and the last stage in the core." \
        "This budget gives the part of the gap sigma that each device of those" \
        "paths adds through the kit's mismatch, against the gap-matching budget of" \
        "[ps $budget 0] ps sigma a gap (design review, finding R16)." "" \
        "1. Runs" \
        "-------" "" \
        "Every figure comes from the schematic of every block, the core included," \
        "at tt, [format %.2f [dict get $study vdd]] V and 27 C, with fs = [expr {round($fs / 1e6)}] MHz and trim code $code, on" \
        "the kit's typical models without mismatch. The sign-off simulates the" \
        "extracted core instead, so the wiring capacitance of the drawn phase" \
        "lines and top plates is not in these figures." "" \
        "Each device was perturbed in its own run in three ways: a 10 mV source in" \
        "series with its gate (lowering an nMOS gate and raising a pMOS gate, so" \
        "either device conducts less), its length 2 nm longer and its width 4 nm" \
        "wider. The change of the gaps was scaled to one sigma of the kit's draws" \
        "for that device. The current factor was taken as the width change that" \
        "moves the current alike. Path devices were perturbed three at a time in" \
        "paths 1, 3 and 5, and counter-stage devices in stages 0, 1 and 2, whose" \
        "netlists are identical and whose gaps do not overlap. The trim DAC" \
        "devices act on all eight gaps through nbias alone, so each was perturbed" \
        "in an operating point of the DAC, and the shift of nbias was converted" \
        "with the gap change of a 10 mV step on nbias. The sensitivity runs" \
        "settle for [ns $settle] ns and are read over the period after it, against the" \
        "same period of the nominal run." "" \
        "The kit's mismatch figures used are listed in the table below." ""
    set kit_rows {}
    foreach type {nmos pmos} {
        lappend kit_rows [list [dict get {nmos nMOS pmos pMOS} $type] [format %.2f [expr {1e3 * [dict get $kit $type delvto]}]] \
            [format %.2f [expr {1e2 * [dict get $kit $type factuo]}]] \
            [format %.0f [expr {1e9 * [dict get $kit $type dl]}]] [format %.0f [expr {1e9 * [dict get $kit $type dw]}]]]
    }
    lappend lines [bench::table {Device "Threshold, mV um" "Current factor, % um" "L, nm" "W, nm"} $kit_rows] ""
    lappend lines "Threshold and current factor scale with one over the square root of the" \
        "drawn area. Length and width are absolute draws, one for each instance" \
        "whatever its fingers." ""

    # Nominal gaps
    lappend lines "2. Nominal gaps" "---------------" "" \
        "The nominal gaps were read in the period that starts [ns [expr {$settle + ($periods - 1) / $fs}]] ns after the start" \
        "and compared with a run that settles for [ns $reference] ns, as listed in the table below." ""
    set gap_rows {}
    foreach k [indices $paths] {
        set a [lindex [dict get $study settled] $k]
        set b [lindex [dict get $study long] $k]
        lappend gap_rows [list "$k to [expr {($k + 1) % $paths}]" [ps $a] [ps $b] [ps [expr {$a - $b}] 3]]
    }
    lappend lines [bench::table [list Handover "Gap, ps" "After [ns $reference] ns, ps" "Difference, ps"] $gap_rows] ""
    set worst [tcl::mathfunc::max {*}[dict get $study settle_error]]
    lappend lines "The largest difference is [ps $worst 3] ps, so the gaps are settled within" \
        "[expr {$worst < 0.1e-12 ? "0.1 ps" : "[ps $worst 2] ps only"}]. Gaps 0 to 3 follow a rising counter edge and" \
        "gaps 4 to 7 a falling one." ""

    # Ranked table
    lappend lines "3. Contributors" "---------------" "" \
        "Every device of the study is listed in the table below, largest share" \
        "first. The share is the device's part of the gap sigma averaged over the" \
        "eight gaps, counting its copies in the macro (eight for a path device," \
        "four for a counter-stage device, one for a DAC device), and the four" \
        "columns before it are the parts of its threshold, current factor, length" \
        "and width. The node is the one whose edge the device decides, with the" \
        "slew at half the supply in the nominal run, and Edge names the gap edge" \
        "that the device moves most. DAC devices move all eight gaps alike." ""
    set ranked_rows {}
    set rank 0
    foreach row $rows {
        set type [dict get $row type]
        set device [dict get $row device]
        set where [expr {[dict get $type group] eq "stage" ? 0 : 1}]
        set name "[dict get $cell_instance [dict get $type cell]].[instance $type $where]"
        set terms [dict get $row terms]
        set copies [dict get $type copies]
        if {[dict get $type group] eq "dac"} {
            set node nbias
            set slew DC
            set edge common
        } else {
            set node [dict get $row node]
            lassign [dict get $row slew] rate sense
            set slew [format "%.1f %s" [expr {1e-9 * $rate}] $sense]
            set edge [expr {[dict get $type group] eq "path"
                ? ([dict get $row gap_index] == 0 ? "leading" : "trailing")
                : ([dict get $row gap_index] == 0 ? "rising" : "falling")}]
        }
        lappend ranked_rows [list [incr rank] $name \
            [format %.2f [expr {1e6 * [dict get $device w]}]] [format %.2f [expr {1e6 * [dict get $device l]}]] \
            [dict get $device ng] $node $slew $edge \
            [ps [part $terms $copies vt]] [ps [part $terms $copies factor]] \
            [ps [part $terms $copies l]] [ps [part $terms $copies w]] [ps [dict get $row share]]]
    }
    lappend lines [bench::table {Rank Device "W, um" "L, um" ng Node "Slew, V/ns" Edge "Vt, ps" "Factor, ps" "L, ps" "W, ps" "Share, ps"} $ranked_rows] ""

    # Totals
    lappend lines "4. Total" "--------" "" \
        "The sigma of one gap is the root sum of squares of the shares of the path" \
        "and counter-stage devices, where each path device is counted for both" \
        "paths of a handover. The totals are listed in the table below." ""
    set total_rows [list \
        [list "Path devices, both paths" [ps [expr {sqrt($path_squares)}]]] \
        [list "Counter stage, rising edge (gaps 0 to 3)" [ps [expr {sqrt($rise_squares)}]]] \
        [list "Counter stage, falling edge (gaps 4 to 7)" [ps [expr {sqrt($fall_squares)}]]] \
        [list "One gap, rising counter edge" [ps $total_rise]] \
        [list "One gap, falling counter edge" [ps $total_fall]] \
        [list "One gap, mean of the eight" [ps $total]] \
        [list "Budget" [ps $budget 1]] \
        [list "Trim DAC, common to all gaps" [ps [expr {sqrt($common_squares)}]]]]
    lappend lines [bench::table {Part "Sigma, ps"} $total_rows] ""
    lappend lines "The mean gap sigma of [ps $total] ps is $verdict the budget of [ps $budget 0] ps. The trim DAC" \
        "moves all eight gaps together, so its part adds no spread between them," \
        "but it moves the mean gap, which the clock lines at 8 fs and its" \
        "multiples at the antenna port follow." ""

    # Checks
    set floor [tcl::mathfunc::max {*}[lmap value [dict get $study floor] {expr {abs($value)}}]]
    lappend lines "5. Checks" "---------" "" \
        "In every sensitivity run the gaps that no perturbed device decides moved" \
        "by at most [ps $floor 3] ps. This bounds the numerical noise, and the coupling" \
        "of a shaper's input devices, which load a counter output that also feeds" \
        "another shaper, into a gap that they do not own. That coupling is not in" \
        "the shares." ""
    set check_rows {}
    dict for {name check} [dict get $study checks] {
        set type [dict get $check type]
        set moved [dict get $check moved]
        if {$name eq "check_dac"} {
            set row [lsearch -inline -index 0 [lmap row $rows {list [dict get $row type name] $row}] [dict get $type name]]
            set predicted [dict get [lindex $row 1] changes vt]
            foreach n [list 0 [expr {$periods - 1}]] {
                set direct [lindex $moved $n]
                lappend check_rows [list "xdac.[dict get $type name], Vt, direct" [ns [expr {$settle + $n / $fs}]] "all" \
                    [ps [expr {[tcl::mathop::+ {*}$direct] / $paths}] 3] \
                    [ps [expr {[tcl::mathop::+ {*}$predicted] / $paths}] 3]]
            }
            continue
        }
        foreach where [dict get $check places] {
            set owned [owned_gaps [dict get $type group] $where]
            foreach n [indices $periods] {
                set values [lmap k $owned {lindex $moved $n $k}]
                lappend check_rows [list "[dict get $cell_instance [dict get $type cell]].[instance $type $where], Vt" \
                    [ns [expr {$settle + $n / $fs}]] [join $owned ", "] \
                    [join [lmap value $values {ps $value 3}] ", "] ""]
            }
        }
    }
    lappend lines "The largest path and counter-stage devices were run once more with the" \
        "threshold step at all three places at once, read over three periods, and" \
        "the largest DAC device was run directly. The gap changes are listed in" \
        "the table below, and for the DAC device the mean change of the eight" \
        "gaps beside the one that the study takes through nbias." ""
    lappend lines [bench::table {Run "Window from, ns" Gaps "Change, ps" "Through nbias, ps"} $check_rows] ""

    # Left out
    lappend lines "6. Not covered" "--------------" "" \
        "The following were not measured and are not in the totals:" "" \
        "* mismatch of the ramp and load capacitors of the shaper (cap_cmim, xcap_a" \
        "  and xload_b) and of the DAC decoupling capacitor," \
        "* the flip-flops of the counter, whose output node drives both the true and" \
        "  the complement output, so they move both edges of a handover alike," \
        "* the load inverters on the counter outputs, the clock buffer and the" \
        "  switches, which load the nodes but decide no edge of a gap," \
        "* the extracted core, the other corners and the other trim codes," \
        "* the gate capacitance that a current-factor draw, unlike a width draw," \
        "  does not change." "" \
        "Every sensitivity is one step in one direction, so a gap that responds" \
        "unevenly to a draw is taken as linear. The current factor is read from" \
        "the width step, which on a wide device moves the current by less than" \
        "0.01 %, so its factor part there is the run's noise floor scaled up." ""

    lappend lines "7. Cost" "-------" "" \
        "The study took [expr {round([dict get $study cpu] / 60.0 * 10) / 10.0}] CPU minutes in [dict get $study runs] simulations, the" \
        "signoff run for the corner's header included, with at most three" \
        "ngspice runs at a time, and [expr {round([dict get $study wall] / 6.0) / 10.0}] minutes of wall time." ""
    join [reflow $lines] "\n"
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gap::main} message]} {
        puts stderr "gap-budget failed: $message"
        exit 1
    }
}
