#-------------------------------------------------------------------------------
# run.tcl  Runs every test file and counts the results
#-------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here test_*.tcl]] {
    set name [file tail $path]
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        # tcltest exits zero on failures, so an error here is a crash
        puts $output
        puts "$name: the test file did not finish"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "$name: no tcltest summary, so the file counts as failed"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped tests skipped, which counts as failed"
        incr failed $skipped
    }
    incr passed $ok
    incr failed $bad
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
