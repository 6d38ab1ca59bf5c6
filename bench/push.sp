* Laitune push: supply pushing at vtune 0.6 V in each band
.include fixture.sp

* Supply points
* vpush_a is the corner's supply, vpush_b lies 60 mV inside the range
* (30 mV either side at typical), and vpush_f lies 10 mV from vpush_a, where
* the tail's share of the pushing is steepest at the low limit.
.param vpush_a = {vdd < 1.19 ? vdd : (vdd > 1.21 ? vdd : vdd - 0.03)}
.param vpush_b = {vdd < 1.19 ? vdd + 0.06 : (vdd > 1.21 ? vdd - 0.06 : vdd + 0.03)}
.param vpush_f = {vdd > 1.21 ? vdd - 0.01 : vpush_a + 0.01}

* Each band: b, a, f, then the same in the other band
* 150 ns for the first point of a band, 100 ns for the others.
v_supply vdd_src 0 pwl(0 {vpush_b} 150n {vpush_b} 150.1n {vpush_a} 250n {vpush_a}
+ 250.1n {vpush_f} 350n {vpush_f} 350.1n {vpush_b} 500n {vpush_b}
+ 500.1n {vpush_a} 600n {vpush_a} 600.1n {vpush_f} 700n {vpush_f})
v_en     en_src    0 pulse(0 {min(vpush_a, vpush_b)} 1n 100p 100p 1 2)
v_band   band_src  0 pwl(0 0 350n 0 350.1n {min(vpush_a, vpush_b)} 700n {min(vpush_a, vpush_b)})
v_tune   vtune_src 0 0.6

* Short fixed step
* Pushing is a small frequency difference, so the step is held at 2 ps to
* keep the integration error the same at every supply point.
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 2p 700n 0 2p
wrdata push.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src)
.endc
.end
