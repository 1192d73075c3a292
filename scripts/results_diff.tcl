#-------------------------------------------------------------------------------
# results_diff.tcl  Result tables of the differential sign-off run
#-------------------------------------------------------------------------------

# Sourced by results.tcl for its --diff mode. RUN_FOLDER is then what
# `signoff run signoff/dantrap_diff.toml` left in build/signoff/dantrap_diff.

namespace eval results {
    variable samples {1 2 3 4 5}
}

#-------------------------------------------------------------------------------
# Tables
#-------------------------------------------------------------------------------

proc results::diff_trim_table {} {
    corner_table {
        rejection_fs100         {Rejection at fs, 100 MHz}                dB
        rejection_fs250         {Rejection at fs, 250 MHz}                dB
        offset_rejection_fs100  {Rejection at fs + 6 MHz, 100 MHz}        dB
        offset_rejection_fs250  {Rejection at fs + 6 MHz, 250 MHz}        dB
        loss_fs100              {Insertion loss at 1.5 fs, 100 MHz}       dB
        loss_fs250              {Insertion loss at 1.5 fs, 250 MHz}       dB
        loss_2fs_fs100          {Insertion loss at 2 fs, 100 MHz}         dB
        loss_2fs_fs250          {Insertion loss at 2 fs, 250 MHz}         dB
        s11_fs250               {S11 at 1.5 fs, 250 MHz}                  dB
        blocker_fs100           {Rejection of a -10 dBm blocker, 100 MHz} dB
        blocker_fs250           {Rejection of a -10 dBm blocker, 250 MHz} dB
        power                   {Supply power, 250 MHz}                   mW
    }
}

proc results::diff_block_table {} {
    corner_table {
        function_corners        {Rejection at fs, default code, 250 MHz}  dB
        gap_spread              {Gap spread, default code}                ps
        gate_edge               {Switch-gate edge, 10 to 90 %}            ps
        edge_duty_fs250         {N·D of one pulse, 250 MHz}               {}
        edge_duty_fs100         {N·D of one pulse, 100 MHz}               {}
        port_capacitance        {Capacitance on in_p, 375 MHz}            pF
        startup_ready           {Release of rst_n to ready}               ns
        startup_bypass          {Gates off the bypass pattern}            {}
        startup_order           {Phases out of order after ready}         {}
        bypass_loss             {Loss in bypass at 1.5 fs, 250 MHz}       dB
    } {startup_bypass 0 startup_order 0 gap_spread 1 gate_edge 1}
}

proc results::diff_code_table {} {
    variable corners
    variable samples
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [figure trim $corner code 0] -- -- --]
    }
    foreach sample $samples {
        set where "tt sample $sample"
        lappend rows [list $where [figure mixing $where code 0] \
            [value function_mismatch $where] [value gap_spread_mismatch $where 1] \
            [value harmonic_mixing $where 1]]
    }
    bench::table {Part {Code kept} {Rejection at fs, 250 MHz, dB} {Gap spread, ps}
        {Largest product (stretch), dBc}} $rows
}

# Worst differential and common-mode line of each band and fs, with its k
proc results::diff_leakage_table {prefix} {
    variable corners
    variable samples
    set places {}
    foreach corner $corners {
        lappend places $corner trim {}
    }
    foreach sample $samples {
        lappend places "tt sample $sample" mixing _mismatch
    }
    set rows {}
    foreach {where bench suffix} $places {
        set cells [list $where]
        foreach tag {fs100 fs250} {
            foreach band {low high} {
                lappend cells "[value ${prefix}_${band}_${tag}${suffix} $where 1]\
                    ([figure $bench $where ${prefix}_${band}_${tag}_line 0] fs)"
            }
        }
        lappend rows $cells
    }
    bench::table {Part {100 MHz, k <= 9, dBm} {100 MHz, k >= 10, dBm} {250 MHz, k <= 9, dBm}
        {250 MHz, k >= 10, dBm}} $rows
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

proc results::diff_main {folder_name commit output} {
    variable folder
    set folder $folder_name
    read_values [file join $folder spec values.csv]
    read_limits [file join $::root signoff dantrap_diff.toml]

    set text [string map [list @COMMIT@ $commit] {..
   results_diff.rst  Written by scripts/results.tcl --diff from one sign-off run; not edited by hand

Every figure in this section comes from one run of .ci/run on a fresh clone
of commit @COMMIT@, at the corners of section 5. The differential circuit
is simulated from the schematics of all its blocks, with the estimated
wire loads of the core. Rejection, loss and S11 are differential, from two
anti-phase 50 ohm sources into two 50 ohm loads, and referred to a thru.

11.1 After trim
---------------

The rows of the differential version at every corner, after trim, are
listed in the table below. A dash marks a corner at which the row is not
asked for. The trim runs at 1.2 V and 27 C on each process corner, and
each row is judged at the corner's own supply and temperature.

}]
    append text [diff_trim_table] \n\n
    append text {11.2 Default code, blocks and start-up
--------------------------------------

The whole circuit at the default code and fs = 250 MHz, the block bench of
one phase's driver and switches, and the start-up testbench with ctrl as
kit standard-cell transistors are listed in the table below.

}
    append text [diff_block_table] \n\n
    append text {11.3 Codes and mismatch
-----------------------

The code kept by the trim at every corner, and for each of five fixed-seed
mismatch samples at tt its rejection, gap spread and largest
harmonic-mixing product at the kept code, are listed in the table below.

}
    append text [diff_code_table] \n\n
    append text {11.4 Clock leakage
------------------

The lines at the input port are read from a run with no tone at the kept
code. The worst differential line of each band and fs, into the 100 ohm
differential port and held to -57 dBm for k up to 9 and -47 dBm above, is
listed in the table below with its k. At the three corners the schematic
is the same on both lines, so the differential lines fall to the
simulator's floor, and only the mismatch samples give them a level.

}
    append text [diff_leakage_table leakage] \n\n
    append text {The worst common-mode line of each band and fs, into the 25 ohm of both
lines together, is listed in the table below. It reaches the antenna
through the application's balun, whose common-mode rejection is taken as
20 dB, so these lines are held to -37 dBm for k up to 9 and -27 dBm above.

}
    append text [diff_leakage_table leakage_common] \n

    bench::write_file $output $text
}
