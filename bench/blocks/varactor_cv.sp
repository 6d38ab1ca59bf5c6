* Laitune varactor bank: large-signal C-V at 2.4 GHz
* ============================================================================
* varactor_cv.sp  large-signal C-V of the varactor bank
* ============================================================================

* Differential drive
* 0.25 V a side (0.5 V peak differential) around a 0.6 V tank common mode.
v_drive_p drive_p 0 sin(0.6 0.25 2.4g 0 0 0)
v_drive_n drive_n 0 sin(0.6 0.25 2.4g 0 0 180)
r_drive_p drive_p tank_p 1
r_drive_n drive_n tank_n 1

* Tune sweep by continuation
* Point k holds vtune = 0.1 + 0.05 k V. The first point lasts 120 ns and the
* others 80 ns, which covers the gate-bias time constant because a 50 mV
* step moves the gates by only a few millivolts.
.func vseg(k) {0.1 + 0.05*k}
.func tend(k) {120n + 80n*k}
v_tune vtune_src 0 pwl(0 {vseg(0)}
+ {tend(0)}  {vseg(0)}  {tend(0)+1n}  {vseg(1)}  {tend(1)}  {vseg(1)}  {tend(1)+1n}  {vseg(2)}
+ {tend(2)}  {vseg(2)}  {tend(2)+1n}  {vseg(3)}  {tend(3)}  {vseg(3)}  {tend(3)+1n}  {vseg(4)}
+ {tend(4)}  {vseg(4)}  {tend(4)+1n}  {vseg(5)}  {tend(5)}  {vseg(5)}  {tend(5)+1n}  {vseg(6)}
+ {tend(6)}  {vseg(6)}  {tend(6)+1n}  {vseg(7)}  {tend(7)}  {vseg(7)}  {tend(7)+1n}  {vseg(8)}
+ {tend(8)}  {vseg(8)}  {tend(8)+1n}  {vseg(9)}  {tend(9)}  {vseg(9)}  {tend(9)+1n}  {vseg(10)}
+ {tend(10)} {vseg(10)} {tend(10)+1n} {vseg(11)} {tend(11)} {vseg(11)} {tend(11)+1n} {vseg(12)}
+ {tend(12)} {vseg(12)} {tend(12)+1n} {vseg(13)} {tend(13)} {vseg(13)} {tend(13)+1n} {vseg(14)}
+ {tend(14)} {vseg(14)} {tend(14)+1n} {vseg(15)} {tend(15)} {vseg(15)} {tend(15)+1n} {vseg(16)}
+ {tend(16)} {vseg(16)} {tend(16)+1n} {vseg(17)} {tend(17)} {vseg(17)} {tend(17)+1n} {vseg(18)}
+ {tend(18)} {vseg(18)} {tend(18)+1n} {vseg(19)} {tend(19)} {vseg(19)} {tend(19)+1n} {vseg(20)})
r_tune vtune_src vtune 10k

x_dut tank_p tank_n vtune 0 laitune_varactor

.option method=gear reltol=1e-4
.save v(tank_p) v(tank_n) v(vtune) i(v_drive_p) i(v_drive_n) v(x_dut.gate_p) v(x_dut.gate_n)
.control
set num_threads=1

* ---------------------------------------------------------------- transient
* 160 samples a period, so a window of whole periods gives exact Fourier
* sums on the linearized grid.
let f_drive  = 2.4e9
let n_period = 160
let n_window = 20*n_period
let t_sample = 1/(f_drive*n_period)
tran $&t_sample 1720n 0 $&t_sample
linearize v(tank_p) v(tank_n) v(vtune) i(v_drive_p) i(v_drive_n) v(x_dut.gate_p) v(x_dut.gate_n)

* ---------------------------------------------------------------- fundamental admittance
let omega = 2*pi*f_drive
let phase = omega*time
let v_diff = v(tank_p) - v(tank_n)
let i_diff = (i(v_drive_n) - i(v_drive_p))/2
let v_sin = v_diff*sin(phase)
let v_cos = v_diff*cos(phase)
let i_sin = i_diff*sin(phase)
let i_cos = i_diff*cos(phase)

let n_point = 21
let c_pf    = vector(n_point)
let r_kohm  = vector(n_point)
let k = 0
while k < n_point
  let n_end   = floor((119.5e-9 + 80e-9*k)/t_sample)
  let n_start = n_end - n_window + 1
  let av = 2*mean(v_sin[n_start,n_end])
  let bv = 2*mean(v_cos[n_start,n_end])
  let ai = 2*mean(i_sin[n_start,n_end])
  let bi = 2*mean(i_cos[n_start,n_end])
  let v_sq = av*av + bv*bv
  let g_point = (ai*av + bi*bv)/v_sq
  let b_point = (bi*av - ai*bv)/v_sq
  let c_pf[k]   = b_point/omega*1e12
  let r_kohm[k] = 1e-3/g_point
  let mv = 100 + 50*k
  let c_now = c_pf[k]
  echo "c_diff_pf_$&mv = $&c_now"
  let k = k + 1
end

* ---------------------------------------------------------------- summary
let slope = vector(n_point - 1)
let k = 1
while k < n_point
  let slope[k-1] = (c_pf[k] - c_pf[k-1])/0.05
  let k = k + 1
end
let c_min_pf       = c_pf[0]
let c_max_pf       = c_pf[n_point - 1]
let swing_pf       = c_max_pf - c_min_pf
let dcdv_peak_pf_v = vecmax(slope)
let rpar_min_kohm  = vecmin(r_kohm)
let vox = vector(2)
let vox[0] = vecmax(abs(v(vtune) - v(x_dut.gate_p)))
let vox[1] = vecmax(abs(v(vtune) - v(x_dut.gate_n)))
let vox_peak_v = vecmax(vox)
echo "c_min_pf = $&c_min_pf"
echo "c_max_pf = $&c_max_pf"
echo "swing_pf = $&swing_pf"
echo "dcdv_peak_pf_v = $&dcdv_peak_pf_v"
echo "rpar_min_kohm = $&rpar_min_kohm"
echo "vox_peak_v = $&vox_peak_v"
.endc
.end
