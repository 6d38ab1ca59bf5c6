* Laitune push: supply pushing at vtune 0.6 V in each band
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
* 350 ns for the first point, for the gate bias to recover from EN, 150 ns
* for the first point of the second band and 100 ns for the others.
v_supply vdd_src 0 pwl(0 {vpush_b} 350n {vpush_b} 350.1n {vpush_a} 450n {vpush_a}
+ 450.1n {vpush_f} 550n {vpush_f} 550.1n {vpush_b} 700n {vpush_b}
+ 700.1n {vpush_a} 800n {vpush_a} 800.1n {vpush_f} 900n {vpush_f})
v_en     en_src    0 pulse(0 {min(vpush_a, vpush_b)} 1n 100p 100p 1 2)
v_band   band_src  0 pwl(0 0 550n 0 550.1n {min(vpush_a, vpush_b)} 900n {min(vpush_a, vpush_b)})
v_tune   vtune_src 0 0.6

* Short fixed step
* Pushing is a small frequency difference, so the step is held at 2 ps to
* keep the integration error the same at every supply point.
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 2p 900n 0 2p
wrdata push.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src)
.endc
.end
