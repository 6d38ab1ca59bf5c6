* Laitune ripple: dynamic supply pushing at vtune 0.6 V
* ============================================================================
* ripple.sp  frequency deviation under a supply ripple
* ============================================================================
.param ripple_hz = 5e6
.param band_sel  = 0
.param tune_sense_gain = 0
.include fixture.sp

* ---------------------------------------------------------------- supply ripple
* The ripple is centred 20 mV inside the supply range, so its troughs stay
* in range at a supply limit. It starts once the varactor gates have
* recovered from start-up and the bypass has released the mirror's filtered
* gate, and the fit waits a further 200 ns while the gates take up the
* ripple. The fit window holds whole ripple periods, at least two and at
* least 400 ns, but only one at 100 kHz and below, where one period already
* costs about an hour of one core. The fit's drift term takes up the slow
* start of the filtered gate over that one period.
.param ripple_v    = 20m
.param ripple_mid  = {vdd < 1.19 ? vdd + ripple_v : (vdd > 1.21 ? vdd - ripple_v : vdd)}
.param t_ripple    = 400n
.param t_fit       = {t_ripple + 200n}
.param fit_periods = {ripple_hz < 200k ? 1 : max(2, ceil(400n*ripple_hz - 1e-6))}
.param t_stop      = {t_fit + fit_periods/ripple_hz}
.csparam t_stop    = {t_stop}

v_supply vdd_src   0 sin({ripple_mid} {ripple_v} {ripple_hz} {t_ripple})
v_en     en_src    0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src  0 {band_sel*vdd}
v_tune   vtune_src 0 0.6

* The mark's level is the ripple frequency in MHz, for the post script
v_mark   fit_mark  0 pwl(0 0 {t_fit} 0 {t_fit + 10p} {ripple_hz*1e-6})

* ---------------------------------------------------------------- transient
* A fixed 4 ps step, so that the integration error does not follow the
* ripple.
.option method=gear reltol=1e-4
* Only the written vectors are kept. With every node of the extracted core
* kept, the 100 kHz run grew past 9 GB.
.save v(tank_p) v(tank_n) v(vdd) v(fit_mark)
.control
set wr_singlescale
set wr_vecnames
tran 4p $&t_stop 0 4p
wrdata ripple.dat v(tank_p) v(tank_n) v(vdd) v(fit_mark)
.endc
.end
