* Laitune push: supply pushing at vtune 0.6 V in each band
.param tune_sense_gain = 10
.include fixture.sp

* Supply points
* At a supply limit vpush_a is the corner's supply and vpush_b lies 60 mV
* inside the range. At typical the pair is 1.17 and 1.23 V. vpush_f lies
* 10 mV from vpush_a, where the tail's share of the pushing is steepest at
* the low limit.
.param vpush_a = {vdd < 1.19 ? vdd : (vdd > 1.21 ? vdd : vdd - 0.03)}
.param vpush_b = {vdd < 1.19 ? vdd + 0.06 : (vdd > 1.21 ? vdd - 0.06 : vdd + 0.03)}
.param vpush_f = {vdd > 1.21 ? vdd - 0.01 : vpush_a + 0.01}

* Each band: b, a, f, then the same in the other band
* A supply step moves the tank common mode, and the varactor gates follow
* it and recover with a time constant near 12 ns once the fixture's sense
* drive holds the vtune pin. The a and f points must settle to 0.05 MHz, so
* they are held 180 and 150 ns. The first b point also covers start-up.
v_supply vdd_src 0 pwl(0 {vpush_b} 200n {vpush_b} 200.1n {vpush_a} 380n {vpush_a}
+ 380.1n {vpush_f} 530n {vpush_f} 530.1n {vpush_b} 690n {vpush_b}
+ 690.1n {vpush_a} 870n {vpush_a} 870.1n {vpush_f} 1020n {vpush_f})
v_en     en_src    0 pulse(0 {min(vpush_a, vpush_b)} 1n 100p 100p 1 2)
v_band   band_src  0 pwl(0 0 530n 0 530.1n {min(vpush_a, vpush_b)} 1020n {min(vpush_a, vpush_b)})
v_tune   vtune_src 0 0.6

* Short fixed step
* Pushing is a small frequency difference, so the step is held at 3 ps,
* where trapezoidal integration takes almost every step at the largest, to
* keep the integration error the same at every supply point. In a scratch
* run of the high band at tt it read within 0.5 MHz of gear at 1 ps.
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 3p 1020n 0 3p
wrdata push.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src)
.endc
.end
