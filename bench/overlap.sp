* Laitune overlap: low band top, high band bottom, and high band top
.include fixture.sp

v_supply vdd_src 0 {vdd}
v_en     en_src  0 pulse(0 {vdd} 1n 100p 100p 1 2)

* Three points by continuation
* High band at 0.1 V for 350 ns, long enough for the varactor gates to
* recover from the common-mode step at EN. Then low band at 0.1 V for
* 200 ns and high band at 1.1 V for 250 ns. The large vtune step is taken
* last because it ends where the tuning is flattest. The high band at 0.1 V
* shows which band is which.
v_band   band_src  0 pwl(0 {vdd} 350n {vdd} 350.1n 0 550n 0 550.1n {vdd} 800n {vdd})
v_tune   vtune_src 0 pwl(0 0.1 550n 0.1 550.1n 1.1 800n 1.1)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 800n 0 5p
wrdata overlap.dat v(tank_p) v(tank_n) v(vtune_src) v(band_src)
.endc
.end
