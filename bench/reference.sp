* Laitune reference: 80 ns from EN at one band and vtune, for make reference
.param vtune_v = 0.6
.param band_sel = 0
.param tune_sense_gain = 0
.include fixture.sp

v_supply vdd_src     0 {vdd}
v_en     en_src      0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src    0 {band_sel*vdd}
v_tune   vtune_src   0 {vtune_v}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 80n 0 5p
wrdata reference.dat v(tank_p) v(tank_n)
.endc
.end
