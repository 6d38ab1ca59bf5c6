* ============================================================================
* tune_body.sp  vtune sweep by continuation, shared by tune_lo and tune_hi
* ============================================================================
.param vfine = 0.5
.param tune_sense_gain = 10
.include fixture.sp

v_supply vdd_src  0 {vdd}
v_en     en_src   0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src 0 {band_sel*vdd}

* Sweep source
* Segment k holds one vtune point. The sense drive of the fixture brings
* the pin to each step within about 20 ns, and the varactor gates then
* recover with a time constant near 12 ns. The first point is held 180 ns,
* because the gates also recover from the common-mode step at EN and the
* tail's bypass releases up to about 100 ns after EN. A coarse step of
* 0.1 V is held 100 ns and a fine step of 0.025 V 80 ns.
.param coarse = 1
.param hold = {coarse*100n + (1 - coarse)*80n}
.func vseg(k) {coarse*(0.1 + 0.1*k) + (1 - coarse)*(vfine + 0.025*min(k, 4))}
.func tseg(k) {180n + hold*k}
v_tune vtune_src 0 pwl(0 {vseg(0)} {tseg(0)} {vseg(0)}
+ {tseg(0)+0.1n} {vseg(1)}  {tseg(1)}  {vseg(1)}  {tseg(1)+0.1n} {vseg(2)}  {tseg(2)}  {vseg(2)}
+ {tseg(2)+0.1n} {vseg(3)}  {tseg(3)}  {vseg(3)}  {tseg(3)+0.1n} {vseg(4)}  {tseg(4)}  {vseg(4)}
+ {tseg(4)+0.1n} {vseg(5)}  {tseg(5)}  {vseg(5)}  {tseg(5)+0.1n} {vseg(6)}  {tseg(6)}  {vseg(6)}
+ {tseg(6)+0.1n} {vseg(7)}  {tseg(7)}  {vseg(7)}  {tseg(7)+0.1n} {vseg(8)}  {tseg(8)}  {vseg(8)}
+ {tseg(8)+0.1n} {vseg(9)}  {tseg(9)}  {vseg(9)}  {tseg(9)+0.1n} {vseg(10)} {tseg(10)} {vseg(10)})

* Integration
* Trapezoidal at a 4 ps step. In a scratch run of the VCO at tt, high band,
* it read the settled frequency within 0.5 MHz of gear at 1 ps, where gear
* at 5 ps read 1.7 MHz low, and took about two thirds of gear's Newton
* iterations.
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 4p 1180n 0 4p
wrdata tune_coarse.dat v(tank_p) v(tank_n) v(vtune_src) v(vtune) v(vtune_drive)

* Steepest coarse interval
* A rough 40-period count here only steers the fine sweep. The figures come
* from the measurement package, which checks that the steering was right.
let vd = v(tank_p) - v(tank_n)
let fk = vector(11)
let k = 0
while k < 11
  let td = 138n + 100n*k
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
tran 4p 500n 0 4p
wrdata tune_fine.dat v(tank_p) v(tank_n) v(vtune_src) v(vtune) v(vtune_drive)
.endc
