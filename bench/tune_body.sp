* ============================================================================
* tune_body.sp  vtune sweep by continuation, shared by tune_lo and tune_hi
* ============================================================================
.param vfine = 0.5
.include fixture.sp

v_supply vdd_src  0 {vdd}
v_en     en_src   0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src 0 {band_sel*vdd}

* Sweep source
* Segment k holds one vtune point: 200 ns for the first, for start-up, and
* 120 ns for the others, over five vtune and gate-bias time constants. The
* coarse pass steps 0.1 V from 0.1 to 1.1 V. The fine pass steps 0.025 V
* across one coarse interval, starting at vfine.
.param coarse = 1
.func vseg(k) {coarse*(0.1 + 0.1*k) + (1 - coarse)*(vfine + 0.025*min(k, 4))}
v_tune vtune_src 0 pwl(0 {vseg(0)} 200n {vseg(0)}
+ 200.1n  {vseg(1)}  320n  {vseg(1)}  320.1n  {vseg(2)}  440n  {vseg(2)}
+ 440.1n  {vseg(3)}  560n  {vseg(3)}  560.1n  {vseg(4)}  680n  {vseg(4)}
+ 680.1n  {vseg(5)}  800n  {vseg(5)}  800.1n  {vseg(6)}  920n  {vseg(6)}
+ 920.1n  {vseg(7)}  1040n {vseg(7)}  1040.1n {vseg(8)}  1160n {vseg(8)}
+ 1160.1n {vseg(9)}  1280n {vseg(9)}  1280.1n {vseg(10)} 1400n {vseg(10)})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 1400n 0 5p
wrdata tune_coarse.dat v(tank_p) v(tank_n) v(vtune_src)

* Steepest coarse interval
* A rough 40-period count here only steers the fine sweep. The figures come
* from the measurement package, which checks that the steering was right.
let vd = v(tank_p) - v(tank_n)
let fk = vector(11)
let k = 0
while k < 11
  let td = 158n + 120n*k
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
tran 5p 680n 0 5p
wrdata tune_fine.dat v(tank_p) v(tank_n) v(vtune_src)
.endc
