* Laitune tune_return: vtune 0.1 to 1.1 V by continuation, then 0.1 V again
* ============================================================================
* tune_return.sp  first tune point read again after the sweep
* ============================================================================
.param band_sel = 1
.param tune_sense_gain = 10
.include fixture.sp

v_supply vdd_src  0 {vdd}
v_en     en_src   0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src 0 {band_sel*vdd}

* ---------------------------------------------------------------- sweep source
* The coarse sweep of tune_body.sp, then one more hold at 0.1 V. The return
* is a 1 V step, so it is held 180 ns like the first point, which also
* covers the recovery of the varactor gates.
.func vseg(k) {0.1 + 0.1*k}
.func tseg(k) {180n + 100n*k}
.param t_stop = {tseg(10) + 180n}
.csparam t_stop = {t_stop}
v_tune vtune_src 0 pwl(0 {vseg(0)} {tseg(0)} {vseg(0)}
+ {tseg(0)+0.1n} {vseg(1)}  {tseg(1)}  {vseg(1)}  {tseg(1)+0.1n} {vseg(2)}  {tseg(2)}  {vseg(2)}
+ {tseg(2)+0.1n} {vseg(3)}  {tseg(3)}  {vseg(3)}  {tseg(3)+0.1n} {vseg(4)}  {tseg(4)}  {vseg(4)}
+ {tseg(4)+0.1n} {vseg(5)}  {tseg(5)}  {vseg(5)}  {tseg(5)+0.1n} {vseg(6)}  {tseg(6)}  {vseg(6)}
+ {tseg(6)+0.1n} {vseg(7)}  {tseg(7)}  {vseg(7)}  {tseg(7)+0.1n} {vseg(8)}  {tseg(8)}  {vseg(8)}
+ {tseg(8)+0.1n} {vseg(9)}  {tseg(9)}  {vseg(9)}  {tseg(9)+0.1n} {vseg(10)} {tseg(10)} {vseg(10)}
+ {tseg(10)+0.1n} {vseg(0)} {t_stop} {vseg(0)})

* ---------------------------------------------------------------- transient
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 4p $&t_stop 0 4p
wrdata tune_return.dat v(tank_p) v(tank_n) v(vtune_src) v(vtune) v(vtune_drive)
.endc
.end
