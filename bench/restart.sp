* Laitune restart: EN high, low for a short gap, high again, low band, vtune 1.1 V
* ============================================================================
* restart.sp  start-up after a short EN-low gap
* ============================================================================
.param gap_ns = 20
.param tune_sense_gain = 0
.include fixture.sp

* ---------------------------------------------------------------- enable
* The first high lasts past the bypass release (40 to 90 ns after EN), so
* the second edge finds the filtered gate released and the timer expired.
* The run ends 150 ns after the second edge, as the startup bench does
* after its one edge.
.param t_gap    = {gap_ns}
.param t_first  = 1n
.param t_fall   = {t_first + 120n}
.param t_second = {t_fall + t_gap*1n}
.param t_stop   = {t_second + 150n}
.csparam t_stop = {t_stop}

v_supply vdd_src   0 {vdd}
v_en     en_src    0 pwl(0 0 {t_first} 0 {t_first + 100p} {vdd} {t_fall} {vdd}
+ {t_fall + 100p} 0 {t_second} 0 {t_second + 100p} {vdd})
v_band   band_src  0 0
v_tune   vtune_src 0 1.1

* ---------------------------------------------------------------- imbalance
* The startup bench's 1 mV differential charge, given at both rising
* edges. After a long gap the tank has rung down to nothing, and the
* second start needs the same seed as the first.
.param c_tank = 2.28p
.param c_kick = {1.5e-15*1.14*1.14 + 40e-18*4*1.14}
.param v_kick = {1m*c_tank/c_kick}
v_kick_p kick_p 0 pwl(0 0 {t_first} 0 {t_first + 100p} {v_kick}
+ {t_second} {v_kick} {t_second + 100p} {2*v_kick})
v_kick_n kick_n 0 pwl(0 0 {t_first} 0 {t_first + 100p} {-v_kick}
+ {t_second} {-v_kick} {t_second + 100p} {-2*v_kick})
x_kick_p kick_p tank_p cap_cmim w=1.14u l=1.14u
x_kick_n kick_n tank_n cap_cmim w=1.14u l=1.14u

* ---------------------------------------------------------------- transient
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p $&t_stop 0 5p
wrdata restart.dat v(tank_p) v(tank_n) v(en_src) v(vdd)
.endc
.end
