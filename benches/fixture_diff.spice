*-------------------------------------------------------------------------------
* fixture_diff.spice  Differential ports, loads, clock and pins
*-------------------------------------------------------------------------------

* The deck sets fs, code, tone_dbm, tone_freq, tone_phase, pass_dbm,
* pass_freq, second_dbm and second_freq, and instantiates the macro.

* Each line carries half the open-circuit voltage of a 100 ohm differential
* source of the given available power, in anti-phase with the other line
.param tone_peak   = {sqrt(0.2*pow(10, tone_dbm/10))}
.param pass_peak   = {sqrt(0.2*pow(10, pass_dbm/10))}
.param second_peak = {sqrt(0.2*pow(10, second_dbm/10))}

*-------------------------------------------------------------------------------
* Ports: 50 ohm sources behind 1 nF, 50 ohm loads behind 1 nF
*-------------------------------------------------------------------------------

vtone_p    src_p   mid_p   sin(0 {tone_peak} {tone_freq} 0 0 {tone_phase})
vpass_p    mid_p   low_p   sin(0 {pass_peak} {pass_freq} 0 0 0)
vsecond_p  low_p   0       sin(0 {second_peak} {second_freq} 0 0 0)
rsource_p  src_p   port_p  50
cblock_p   port_p  in_p    1n

vtone_n    src_n   mid_n   sin(0 {-tone_peak} {tone_freq} 0 0 {tone_phase})
vpass_n    mid_n   low_n   sin(0 {-pass_peak} {pass_freq} 0 0 0)
vsecond_n  low_n   0       sin(0 {-second_peak} {second_freq} 0 0 0)
rsource_n  src_n   port_n  50
cblock_n   port_n  in_n    1n

* The output ports sit at the switch bias, so the loads are AC-coupled too
cload_p    out_p   load_p  1n
rload_p    load_p  0       50
cload_n    out_n   load_n  1n
rload_n    load_n  0       50

* Clock, reset and static pins
.include pins.spice
