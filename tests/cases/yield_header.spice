* tt sample 3
.lib /pdk/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-3 rshunt=1e11
.temp 27
.param vdd=1.2
