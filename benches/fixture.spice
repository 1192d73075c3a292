*-------------------------------------------------------------------------------
* fixture.spice  Antenna port, load, clock and pins of the notch
*-------------------------------------------------------------------------------

* The deck sets fs, code, tone_dbm, tone_freq, tone_phase, pass_dbm and
* pass_freq, and instantiates the macro.

.param tone_peak = {sqrt(0.4*pow(10, tone_dbm/10))}
.param pass_peak = {sqrt(0.4*pow(10, pass_dbm/10))}

*-------------------------------------------------------------------------------
* Antenna port: 50 ohm source behind 1 nF, 50 ohm load
*-------------------------------------------------------------------------------

vtone    src  mid  sin(0 {tone_peak} {tone_freq} 0 0 {tone_phase})
vpass    mid  0    sin(0 {pass_peak} {pass_freq} 0 0 0)
rsource  src  port 50
cblock   port rf_in 1n
rload    rf_out 0  50

* Clock, reset and static pins
.include pins.spice
