#-------------------------------------------------------------------------------
# test_pool.tcl  Pool of ngspice runs on tiny decks
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : {/tmp}}] dantrap_pool_[pid]]

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

# Every passing run marks its start and stop in one shared file, with a wait
# between, so the marks show how many runs overlapped
set marks  [file join $work marks.txt]
set marker [file join $work mark.sh]
file mkdir $work
set channel [open $marker w]
puts $channel "#!/bin/sh\necho \"start \$1\" >> '$marks'\nsleep 0.4\necho \"stop \$1\" >> '$marks'"
close $channel

proc good {name} {
    global marker
    format "pool test %s\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sh %s %s\n.endc\n.end\n" \
        $name $marker $name
}

# An unknown subcircuit makes ngspice exit non-zero in batch mode
proc bad {name} {
    format "pool test %s\nx1 a 0 no_such_cell\nr1 a 0 1k\n.op\n.end\n" $name
}

proc decks {names} {
    lmap name $names {
        list $name [expr {[string match bad* $name] ? [bad $name] : [good $name]}]
    }
}

# Most runs at once, read from the marks
proc overlap {} {
    global marks
    set running 0
    set most 0
    set channel [open $marks r]
    foreach line [split [string trim [read $channel]] \n] {
        switch -- [lindex $line 0] {
            start   { set most [expr {max($most, [incr running])}] }
            stop    { incr running -1 }
            default { error "garbled mark '$line'" }
        }
    }
    close $channel
    return $most
}

proc pool {names args} {
    global work marks
    file delete -force $marks [file join $work runs]
    bench::run_pool [decks $names] -base [file join $work runs] {*}$args
}

#-------------------------------------------------------------------------------
# Passing runs
#-------------------------------------------------------------------------------

test pool-1 {one job at a time runs every deck in its own folder} -body {
    set folders [pool {one two three} -jobs 1]
    list [dict keys $folders] [overlap] \
        [lmap folder [dict values $folders] {file exists [file join $folder run.log]}] \
        [expr {[dict get $folders two] eq [file join $work runs two]}]
} -result {{one two three} 1 {1 1 1} 1}

test pool-2 {three jobs run three decks at once and never more} -body {
    set folders [pool {one two three four five} -jobs 3]
    list [llength $folders] [overlap]
} -result {10 3}

test pool-3 {existing folders are run in place, timed, with the .spiceinit copied} -body {
    set folders [dict values [pool {first second}]]
    file delete -force $marks
    set spiceinit [file join $work spiceinit]
    set channel [open $spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
    set result [bench::run_pool $folders -jobs 2 -timed 1 -spiceinit $spiceinit]
    list [expr {[dict keys $result] eq $folders}] [overlap] \
        [lmap folder $folders {string is double -strict [string trim [bench::read_file [file join $folder cpu.txt]]]}] \
        [lmap folder $folders {file exists [file join $folder .spiceinit]}]
} -result {1 2 {1 1} {1 1}}

#-------------------------------------------------------------------------------
# Failed runs
#-------------------------------------------------------------------------------

test pool-4 {a failed deck fails the call and is named alone} -body {
    set code [catch {pool {one bad_deck two} -jobs 3 -tool trim} message]
    list $code [string match {trim: bad_deck: ngspice failed: *} $message] \
        [regexp {\m(one|two)\M} $message]
} -result {1 1 0}

test pool-5 {every failed deck is named, in the order of the runs, with one job} -body {
    catch {pool {bad_second one bad_first} -jobs 1 -tool trim} message
    regexp -all -inline {bad_\w+(?=: ngspice failed)} $message
} -result {bad_second bad_first}

test pool-6 {a variable named by -crashed takes the failed runs instead of an error} -body {
    set folders [bench::run_pool [decks {one bad_deck two}] -base [file join $work runs] -jobs 3 \
                     -crashed failed]
    list [dict keys $folders] $failed
} -result {{one bad_deck two} bad_deck}

test pool-7 {-crashed is empty when every run passes} -body {
    set failed unset
    bench::run_pool [decks {one}] -base [file join $work runs] -crashed failed
    llength $failed
} -result 0

#-------------------------------------------------------------------------------
# Garbled calls
#-------------------------------------------------------------------------------

test pool-8 {a folder without run.sp fails} -body {
    file mkdir [file join $work empty]
    bench::run_pool [list [file join $work empty]] -tool noise
} -returnCodes error -match glob -result {noise: no run.sp in *empty}

test pool-9 {a job count of zero fails} -body {
    pool {one} -jobs 0
} -returnCodes error -match glob -result {bench: a pool of '0' jobs*}

test pool-10 {an unknown option fails} -body {
    pool {one} -threads 2
} -returnCodes error -result {bench: no pool option -threads}

test pool-11 {a run named twice fails} -body {
    pool {one one}
} -returnCodes error -result {bench: run one is listed twice}

test pool-12 {a run that is no name and deck fails} -body {
    bench::run_pool {{one}} -base [file join $work runs]
} -returnCodes error -match glob -result {bench: a run is a name and a deck*}

test pool-13 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work no_tools]
    array unset ::auto_execs
} -body {
    pool {one}
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {bench: ngspice is not installed}

file delete -force $work
cleanupTests
