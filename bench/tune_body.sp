* ============================================================================
* tune_body.sp  vtune sweep by continuation, shared by tune_lo and tune_hi
* ============================================================================
.param vfine = 0.5
.include fixture.sp

v_supply vdd_src  0 {vdd}
v_en     en_src   0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src 0 {band_sel*vdd}

* Sweep source
* Segment k holds one vtune point: 350 ns for the first and 120 ns for the
* others. The first is long because the varactor gates recover from the
* common-mode step at EN with a time constant near 70 ns. The coarse pass
* steps 0.1 V from 0.1 to 1.1 V. The fine pass steps 0.025 V across one
* coarse interval, starting at vfine.
.param coarse = 1
.func vseg(k) {coarse*(0.1 + 0.1*k) + (1 - coarse)*(vfine + 0.025*min(k, 4))}
v_tune vtune_src 0 pwl(0 {vseg(0)} 350n {vseg(0)}
+ 350.1n  {vseg(1)}  470n  {vseg(1)}  470.1n  {vseg(2)}  590n  {vseg(2)}
+ 590.1n  {vseg(3)}  710n  {vseg(3)}  710.1n  {vseg(4)}  830n  {vseg(4)}
+ 830.1n  {vseg(5)}  950n  {vseg(5)}  950.1n  {vseg(6)}  1070n  {vseg(6)}
+ 1070.1n  {vseg(7)}  1190n {vseg(7)}  1190.1n {vseg(8)}  1310n {vseg(8)}
+ 1310.1n {vseg(9)}  1430n {vseg(9)}  1430.1n {vseg(10)} 1550n {vseg(10)})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 1550n 0 5p
wrdata tune_coarse.dat v(tank_p) v(tank_n) v(vtune_src)

* Steepest coarse interval
* A rough 40-period count here only steers the fine sweep. The figures come
* from the measurement package, which checks that the steering was right.
let vd = v(tank_p) - v(tank_n)
let fk = vector(11)
let k = 0
while k < 11
  let td = 308n + 120n*k
  meas tran ta when vd=0 rise=1 td=$&td
  meas tran tb when vd=0 rise=41 td=$&td
  let fk[k] = 40/(tb-ta)
  let k = k + 1
end
let kbest = 1
let smax = 0
let k = 1
while k < 11
  let s = abs(fk[k] - fk[k-1])
  if s > smax
    let smax = s
    let kbest = k
  end
  let k = k + 1
end
let vstart = 0.1*kbest

* Fine sweep
alterparam vfine = $&vstart
alterparam coarse = 0
reset
tran 5p 830n 0 5p
wrdata tune_fine.dat v(tank_p) v(tank_n) v(vtune_src)
.endc
