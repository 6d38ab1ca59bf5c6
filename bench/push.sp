* Laitune push: supply pushing at vtune 0.6 V in each band
* ============================================================================
* push.sp  settled pushing, one run from EN per supply point
* ============================================================================
.param tune_sense_gain = 10
.param band_sel = 0
.param point    = 0
.include fixture.sp

* ---------------------------------------------------------------- supply points
* At a supply limit vpush_a is the corner's supply and vpush_b lies 60 mV
* inside the range. At typical the pair is 1.17 and 1.23 V. vpush_f lies
* 10 mV from vpush_a, where the tail's share of the pushing is steepest at
* the low limit. point selects b (0), a (1) or f (2).
.param vpush_a = {vdd < 1.19 ? vdd : (vdd > 1.21 ? vdd : vdd - 0.03)}
.param vpush_b = {vdd < 1.19 ? vdd + 0.06 : (vdd > 1.21 ? vdd - 0.06 : vdd + 0.03)}
.param vpush_f = {vdd > 1.21 ? vdd - 0.01 : vpush_a + 0.01}
.param vpush   = {point < 0.5 ? vpush_b : (point < 1.5 ? vpush_a : vpush_f)}

* Each run starts from EN at its own supply, with EN and band driven from
* that supply as the system would. The mirror's output gate sits behind a
* filter of tens of microseconds once the bypass opens, 40 to 90 ns after
* EN, so a supply step within one run would only see the frozen gate. The
* post script reads every run at the same time after EN, where the release
* step and its slow decay are nearly alike in all six runs.
v_supply vdd_src   0 {vpush}
v_en     en_src    0 pulse(0 {vpush} 1n 100p 100p 1 2)
v_band   band_src  0 {band_sel*vpush}
v_tune   vtune_src 0 0.6

* ---------------------------------------------------------------- runs
* Short fixed step
* Pushing is a small frequency difference, so the step is held at 3 ps,
* where trapezoidal integration takes almost every step at the largest, to
* keep the integration error the same at every supply point. In a scratch
* run of the high band at tt it read within 0.5 MHz of gear at 1 ps.
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 3p 215n 0 3p
wrdata push_lo_b.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
alterparam point = 1
reset
tran 3p 215n 0 3p
wrdata push_lo_a.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
alterparam point = 2
reset
tran 3p 215n 0 3p
wrdata push_lo_f.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
alterparam point = 0
alterparam band_sel = 1
reset
tran 3p 215n 0 3p
wrdata push_hi_b.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
alterparam point = 1
reset
tran 3p 215n 0 3p
wrdata push_hi_a.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
alterparam point = 2
reset
tran 3p 215n 0 3p
wrdata push_hi_f.dat v(tank_p) v(tank_n) v(vdd_src) v(band_src) v(en_src)
.endc
.end
