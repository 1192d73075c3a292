#-------------------------------------------------------------------------------
# test_rows.tcl  Reading the rows of a configuration
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts rows.tcl]

# Include paths count from the project's root
cd [file join [file dirname [info script]] ..]

proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    return {}
}

test rows-1 {rows of the file and of its include, and no bench} -body {
    lsort [lmap row [rows::from_config tests/cases/rows_main.toml] {dict get $row name}]
} -result {depth loss power}

test rows-2 {values lose quotes and comments} -body {
    set rows [rows::from_config tests/cases/rows_main.toml]
    list [dict get [row_named $rows depth] about] [dict get [row_named $rows loss] max] \
        [dict get [row_named $rows power] figure]
} -result {{depth, with a comma} 3.5 notch.supply_power_mw}

test rows-3 {a bound is kept on its own side} -body {
    set rows [rows::from_config tests/cases/rows_main.toml]
    list [dict exists [row_named $rows depth] max] [dict get [row_named $rows depth] min]
} -result {0 18}

test rows-4 {a missing configuration fails} -body {
    rows::from_config tests/cases/no_such.toml
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
