* Laitune sim: start-up from EN, then a settled run at one band and vtune
.param vtune_v = 0.6
.param band_sel = 0
.param tune_sense_gain = 0
.include fixture.sp

v_supply vdd_src     0 {vdd}
v_en     en_src      0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src    0 {band_sel*vdd}
v_tune   vtune_src   0 {vtune_v}
v_mark   settle_mark 0 pwl(0 0 200n 0 200.01n 1)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 300n 0 5p
wrdata sim.dat v(tank_p) v(tank_n) v(clk_p) v(clk_n) v(en_src) v(vdd) i(v_meter) v(settle_mark)
.endc
.end
