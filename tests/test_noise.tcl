#-------------------------------------------------------------------------------
# test_noise.tcl  Equation (12), jitter and noise readings
#-------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts noise.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#-------------------------------------------------------------------------------
# Equation (12)
#-------------------------------------------------------------------------------

# The reference paper's example: 5 ohm and N.D of 0.85 give 1.7 dB
test eq12-paper {the paper's eight-path example} -body {
    near [noise::figure_db 5 0.85] 1.7 0.05
} -result 1

# The paper quotes 2.2 dB of loss for the same case, which the short-circuit
# tank cannot give together with 1.7 dB, so the model's own loss is held here.
test eq12-paper-loss {loss of the same model} -body {
    near [noise::loss_db 5 0.85] 1.835 0.01
} -result 1

test eq12-ideal {an ideal switch at the full duty adds no noise} -body {
    list [near [noise::figure_db 0 1] 0.0 1e-12] [expr {[noise::figure_db 0.01 1] < 0.01}]
} -result {1 1}

test eq12-switch {9 ohm at N.D 0.92 gives 1.4 dB, and 18 ohm clearly more} -body {
    set typical [noise::figure_db 9 0.92]
    list [near $typical 1.415 0.02] [expr {[noise::figure_db 18 0.92] - $typical > 0.5}]
} -result {1 1}

test eq12-duty {a shorter duty raises the noise figure} -body {
    expr {[noise::figure_db 9 0.85] - [noise::figure_db 9 0.92] > 0.4}
} -result 1

test eq12-series {the folding sum taken whole matches its terms summed} -body {
    set pi [expr {acos(-1.0)}]
    set results {}
    foreach nd {0.85 0.6} {
        set sum 0.0
        for {set n 1} {$n <= 200000} {incr n} {
            set sum [expr {$sum + (2.0 / ($n * $pi) * sin($n * $pi * (1.0 - $nd))) ** 2}]
        }
        set scale [expr {50.0 / 109.0}]
        set expected [expr {$scale ** 2 * ($nd ** 2 + $sum) * 59.0}]
        lappend results [near [noise::output 9 $nd] $expected [expr {1e-4 * $expected}]]
    }
    return $results
} -result {1 1}

test eq12-invalid {inputs outside the equation fail} -body {
    set caught {}
    foreach {rsw nd} {9 0 9 1.2 -1 0.9 abc 0.9 9 NaN 9 inf} {
        lappend caught [catch {noise::figure_db $rsw $nd}]
    }
    return $caught
} -result {1 1 1 1 1 1}

test eq12-ports {a zero source resistance fails} -body {
    noise::figure_db 9 0.9 0 50
} -returnCodes error -result {noise: the source resistance must be positive, not 0}

#-------------------------------------------------------------------------------
# Densities
#-------------------------------------------------------------------------------

# Points at 20 a decade
proc table {start decades shape} {
    set frequencies {}
    set densities {}
    for {set k 0} {$k <= 20 * $decades} {incr k} {
        set f [expr {$start * pow(10.0, $k / 20.0)}]
        lappend frequencies $f
        lappend densities [apply [list f $shape] $f]
    }
    list $frequencies $densities
}

test integrate-flat {a white density times the band} -body {
    lassign [table 1e9 1 {expr {1e-18}}] f s
    near [noise::integrate $f $s 2e9] 8e-9 1e-15
} -result 1

test integrate-falling {a 1/f^2 density from a point between samples} -body {
    lassign [table 1e9 3 {expr {1.0 / ($f * $f)}}] f s
    set expected [expr {1.0 / 3e9 - 1.0 / 1e12}]
    near [noise::integrate $f $s 3e9] $expected [expr {1e-9 * $expected}]
} -result 1

test integrate-outside {a lower frequency outside the span fails} -body {
    lassign [table 1e9 1 {expr {1e-18}}] f s
    noise::integrate $f $s 1e8
} -returnCodes error -result {noise: the lower frequency 1e8 Hz lies outside the density's span}

test integrate-order {frequencies that do not rise fail} -body {
    noise::integrate {1e9 3e9 2e9} {1e-18 1e-18 1e-18} 1.5e9
} -returnCodes error -result {noise: the frequencies do not rise at 2e9 Hz}

test integrate-garbled {a density that is no number fails} -body {
    noise::integrate {1e9 2e9 3e9} {1e-18 nan 1e-18} 1.5e9
} -returnCodes error -result {noise: a density is 'nan', which is no finite number}

#-------------------------------------------------------------------------------
# Jitter
#-------------------------------------------------------------------------------

test lower-frequency {slew over 2 pi^2 swing} -body {
    near [noise::lower_frequency 20e9 0.6] 1.6887e9 1e5
} -result 1

# A node of 100 fF fed by 1e-23 A^2/Hz, crossing at 20 V/ns after 0.6 V:
# sqrt(S dt / 2) / C over the slew, with dt = 30 ps, is 6.124 fs
test jitter-known {white current noise on a capacitive node} -body {
    lassign [table 1e8 5 {expr {1e-23 / (2.0 * acos(-1.0) * $f * 100e-15) ** 2}}] f s
    near [noise::stage_jitter $f $s 20e9 0.6] 6.124e-15 0.03e-15
} -result 1

test jitter-slew {half the slew gives 2.83 times the jitter} -body {
    lassign [table 1e8 5 {expr {1e-23 / (2.0 * acos(-1.0) * $f * 100e-15) ** 2}}] f s
    set ratio [expr {[noise::stage_jitter $f $s 10e9 0.6] / [noise::stage_jitter $f $s 20e9 0.6]}]
    near $ratio [expr {2.0 ** 1.5}] 0.01
} -result 1

test quadrature {stages add in quadrature} -body {
    noise::quadrature {3e-15 4e-15}
} -result 5e-15

test quadrature-empty {no stages fail} -body {
    noise::quadrature {}
} -returnCodes error -result {noise: no values to sum}

#-------------------------------------------------------------------------------
# Transmitter at fs
#-------------------------------------------------------------------------------

test source-peak {-10 dBm from 50 ohm is 0.2 V open circuit} -body {
    near [noise::source_peak -10] 0.2 1e-12
} -result 1

test capacitor-step {adjacent capacitors differ by 0.142 V at the ideal depth} -body {
    near [noise::capacitor_step 0.2 26.0] 0.1417 0.0005
} -result 1

test capacitor-step-paths {a path count below two fails} -body {
    noise::capacitor_step 0.2 26.0 1
} -returnCodes error -result {noise: the path count must be an integer of at least 2, not 1}

# 2 x 8 x 250 MHz x 0.25 x 0.5 x 0.01 V^2 x (0.1 ps)^2
test handover-density {pulses of random area at eight times fs} -body {
    set density [noise::handover_density 0.1 1e-13 250e6 0.5]
    list [near $density 5e-20 1e-26] \
        [near [expr {[noise::handover_density 0.1 2e-13 250e6 0.5] / $density}] 4.0 1e-9]
} -result {1 1}

test source-multiple {the source's own noise at the load is one} -body {
    set density [expr {0.4 ** 2 * 4.0 * $noise::boltzmann * 290.0 * 50.0}]
    near [noise::source_multiple $density 0.4] 1.0 1e-12
} -result 1

#-------------------------------------------------------------------------------
# Noise testbench readings
#-------------------------------------------------------------------------------

test thermal-ratio {a part of exactly 4kT/R through its transfer} -body {
    set part [expr {0.3 ** 2 * 4.0 * $noise::boltzmann * 300.15 / 9.0}]
    list [near [noise::thermal_ratio $part 0.3 [expr {1.0 / 9.0}] 27] 1.0 1e-12] \
        [near [noise::thermal_ratio $part 0.3 [expr {1.0 / 9.0}] -40] 1.288 0.001]
} -result {1 1}

test figures-read {figures are read by name} -body {
    set figures [noise::read_figures [file join $cases noise_figures.log] {ron_ohm slew_clock}]
    list [dict get $figures ron_ohm] [dict get $figures slew_clock]
} -result {8.918 2.8125e+10}

test figures-missing {a figure the log lacks fails} -body {
    noise::read_figures [file join $cases noise_figures.log] {ron_ohm held_clock}
} -returnCodes error -match glob -result {noise: *noise_figures.log prints held_clock 0 times, not once}

test figures-twice {a figure printed twice fails} -body {
    noise::read_figures [file join $cases noise_figures_twice.log] {ron_ohm}
} -returnCodes error -match glob -result {noise: *noise_figures_twice.log prints ron_ohm 2 times, not once}

test figures-nan {a value that is no number fails} -body {
    noise::read_figures [file join $cases noise_figures_garbled.log] {bias_v}
} -returnCodes error -match glob -result {noise: bias_v in *noise_figures_garbled.log is 'nan', which is no finite number}

test figures-garbled {a value with trailing text fails} -body {
    noise::read_figures [file join $cases noise_figures_garbled.log] {slew_clock}
} -returnCodes error -match glob -result {noise: *noise_figures_garbled.log has a garbled line for slew_clock: *}

test figures-no-file {a missing log fails} -body {
    noise::read_figures [file join $cases noise_absent.log] {ron_ohm}
} -returnCodes error -match glob -result {noise: no log *noise_absent.log}

test part-sum {parts matching a pattern add up point by point} -body {
    set columns [dict create frequency {1 2} onoise_a.x1 {1.0 2.0} onoise_b.x1 {0.5 0.25} onoise_c {9 9}]
    noise::part $columns {\.x1$}
} -result {1.5 2.25}

test part-silent {a device with no part fails} -body {
    noise::part [dict create frequency {1 2} onoise_c {9 9}] {xbias\.}
} -returnCodes error -result {noise: no noise part matches xbias\.}

test parts-totals {device totals are kept and their generators left out} -body {
    set parts [noise::read_parts [file join $cases noise_parts.dat]]
    list [dict keys $parts] [dict get $parts onoise_n.xbias.xfeed1.nr1]
} -result {{frequency inoise_spectrum onoise_n.xbias.xfeed1.nr1 onoise_n.xcore.xsw0.nsg13_lv_nmos onoise_rrf onoise_spectrum} {3.00000000e-23 7.00000000e-23}}

test parts-short {a row with a field missing fails} -body {
    noise::read_parts [file join $cases noise_parts_short.dat]
} -returnCodes error -match glob -result {noise: *noise_parts_short.dat line 2 has 4 fields, not 5}

test parts-twice {a device total printed twice fails} -body {
    noise::read_parts [file join $cases noise_parts_twice.dat]
} -returnCodes error -match glob -result {noise: *noise_parts_twice.dat holds onoise_rrf twice}

cleanupTests
