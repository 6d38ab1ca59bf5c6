* Laitune overlap: low band top, high band bottom, and high band top
.param tune_sense_gain = 10
.include fixture.sp

v_supply vdd_src 0 {vdd}
v_en     en_src  0 pulse(0 {vdd} 1n 100p 100p 1 2)

* Three points by continuation
* High band at 0.1 V for 180 ns, long enough for the varactor gates to
* recover from the common-mode step at EN and for the tail's bypass to
* release (up to about 100 ns after EN). Then low band at 0.1 V for
* 200 ns, where the band switch's turn-on leaves the slowest decay (about
* 45 ns, set by the switch nodes' bias), and high band at 1.1 V for 120 ns.
* The large vtune step is taken last because it ends where the tuning is
* flattest. The high band at 0.1 V shows which band is which.
v_band   band_src  0 pwl(0 {vdd} 180n {vdd} 180.1n 0 380n 0 380.1n {vdd} 500n {vdd})
v_tune   vtune_src 0 pwl(0 0.1 380n 0.1 380.1n 1.1 500n 1.1)

* Integration as in tune_body.sp
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 4p 500n 0 4p
wrdata overlap.dat v(tank_p) v(tank_n) v(vtune_src) v(band_src)
.endc
.end
