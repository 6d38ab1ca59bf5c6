* Laitune core_iv: core I-V with the tank replaced by a test source
v_supply vdd_src 0 {vdd}
r_supply vdd_src vdd 1
v_en     en_src  0 {vdd}
r_en     en_src  en 200
i_ref    vdd     iref 50u

x_gm   tank_p tank_n tail_gm vdd 0 laitune_gm
v_tail tail_gm tail 0
x_tail iref en tail vdd 0 laitune_tail

* Test source
* Differential about a common mode that nothing holds: the coil's centre tap
* is open, so the core finds its own common mode exactly as in the tank.
v_diff vd 0 0
e_p tank_p cm vd 0 0.5
e_n cm tank_n vd 0 0.5

.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
dc v_diff -0.8 0.8 0.01
let i_diff = i(e_p)
let g_diff = deriv(i_diff)
let n0 = 80
let stack_v = v(vdd)[n0] - v(tail)[n0]
let tail_v = v(tail)[n0]
let itail_ma = i(v_tail)[n0]*1000
let cm_v = v(cm)[n0]
let gm_sum_ms = 2*g_diff[n0]*1000
echo "itail_ma = $&itail_ma"
echo "tail_v = $&tail_v"
echo "stack_v = $&stack_v"
echo "cm_v = $&cm_v"
echo "gm_sum_ms = $&gm_sum_ms"
wrdata core_iv.dat i_diff v(cm) v(tail)
.endc
.end
