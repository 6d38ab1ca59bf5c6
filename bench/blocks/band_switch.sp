* Laitune band switch: capacitance and Q, switch on and off
* ============================================================================
* band_switch.sp  band switch capacitance step and on-state Q
* ============================================================================

* Supply and band pins
v_supply  vdd_src  0 {vdd}
r_supply  vdd_src  vdd 1
v_band_hi band_src 0 {vdd}
r_band_on 0        band_on  200
r_band_off band_src band_off 200

* Differential drive, one pair per instance
* 0.25 V a side (0.5 V peak differential) around a 0.6 V tank common mode.
v_on_p  drive_on_p  0 sin(0.6 0.25 2.4g 0 0 0)
v_on_n  drive_on_n  0 sin(0.6 0.25 2.4g 0 0 180)
v_off_p drive_off_p 0 sin(0.6 0.25 2.4g 0 0 0)
v_off_n drive_off_n 0 sin(0.6 0.25 2.4g 0 0 180)
r_on_p  drive_on_p  on_p  1
r_on_n  drive_on_n  on_n  1
r_off_p drive_off_p off_p 1
r_off_n drive_off_n off_n 1

x_on  on_p  on_n  band_on  vdd 0 laitune_band_switch
x_off off_p off_n band_off vdd 0 laitune_band_switch

.option method=gear reltol=1e-4
.save v(on_p) v(on_n) v(off_p) v(off_n) i(v_on_p) i(v_on_n) i(v_off_p) i(v_off_n)
+ v(x_off.node_p) v(x_off.node_n) v(x_off.switch_gate)
.control
set num_threads=1

* ---------------------------------------------------------------- transient
* The node bias settles in about 10 ns. The last 20 periods are taken on a
* grid of 160 samples a period.
let f_drive  = 2.4e9
let n_period = 160
let n_window = 20*n_period
let t_sample = 1/(f_drive*n_period)
tran $&t_sample 60n 0 $&t_sample
linearize v(on_p) v(on_n) v(off_p) v(off_n) i(v_on_p) i(v_on_n) i(v_off_p) i(v_off_n) v(x_off.node_p) v(x_off.node_n) v(x_off.switch_gate)

* ---------------------------------------------------------------- fundamental admittance
let omega   = 2*pi*f_drive
let phase   = omega*time
let n_end   = length(time) - 2
let n_start = n_end - n_window + 1
let s = sin(phase)
let c = cos(phase)

let v_diff = v(on_p) - v(on_n)
let i_diff = (i(v_on_n) - i(v_on_p))/2
let av = 2*mean(v_diff[n_start,n_end]*s[n_start,n_end])
let bv = 2*mean(v_diff[n_start,n_end]*c[n_start,n_end])
let ai = 2*mean(i_diff[n_start,n_end]*s[n_start,n_end])
let bi = 2*mean(i_diff[n_start,n_end]*c[n_start,n_end])
let g_on = (ai*av + bi*bv)/(av*av + bv*bv)
let b_on = (bi*av - ai*bv)/(av*av + bv*bv)

let v_diff = v(off_p) - v(off_n)
let i_diff = (i(v_off_n) - i(v_off_p))/2
let av = 2*mean(v_diff[n_start,n_end]*s[n_start,n_end])
let bv = 2*mean(v_diff[n_start,n_end]*c[n_start,n_end])
let ai = 2*mean(i_diff[n_start,n_end]*s[n_start,n_end])
let bi = 2*mean(i_diff[n_start,n_end]*c[n_start,n_end])
let g_off = (ai*av + bi*bv)/(av*av + bv*bv)
let b_off = (bi*av - ai*bv)/(av*av + bv*bv)

* ---------------------------------------------------------------- summary
let c_on_pf       = b_on/omega*1e12
let c_off_pf      = b_off/omega*1e12
let step_pf       = c_on_pf - c_off_pf
let q_on          = b_on/g_on
let rpar_on_kohm  = 1e-3/g_on
let rpar_off_kohm = 1e-3/g_off
let vox           = vector(2)
let vox[0]        = vecmax(abs(v(x_off.node_p) - v(x_off.switch_gate)))
let vox[1]        = vecmax(abs(v(x_off.node_n) - v(x_off.switch_gate)))
let vox_off_v     = vecmax(vox)
echo "c_on_pf = $&c_on_pf"
echo "c_off_pf = $&c_off_pf"
echo "step_pf = $&step_pf"
echo "q_on = $&q_on"
echo "rpar_on_kohm = $&rpar_on_kohm"
echo "rpar_off_kohm = $&rpar_off_kohm"
echo "vox_off_v = $&vox_off_v"
.endc
.end
