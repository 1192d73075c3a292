*-------------------------------------------------------------------------------
* pins.spice  Supply, clock, reset and static pins of either macro
*-------------------------------------------------------------------------------

* The deck sets fs and code

.param master    = {1/(8*fs)}
.param edge      = 40p
.param reset_end = {8*master}

*-------------------------------------------------------------------------------
* Supply
*-------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}

*-------------------------------------------------------------------------------
* Master clock at 8 fs through 50 ohm
*-------------------------------------------------------------------------------

vclock   clock_source 0 pulse(0 {vdd} {0.25*master} {edge} {edge} {0.5*master-edge} {master})
rclock   clock_source clk8 50

*-------------------------------------------------------------------------------
* Reset for eight master cycles, then static pins
*-------------------------------------------------------------------------------

vreset   reset_source 0 pwl(0 0 {reset_end} 0 {reset_end+edge} {vdd})
rreset   reset_source rst_n 1k
venable  enable_source 0 {vdd}
renable  enable_source enable 1k
vtrim0   trim0_source 0 {vdd*(code - 2*floor(code/2))}
vtrim1   trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2   trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3   trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim0   trim0_source trim0 1k
rtrim1   trim1_source trim1 1k
rtrim2   trim2_source trim2 1k
rtrim3   trim3_source trim3 1k
