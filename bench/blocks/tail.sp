* laitune_tail block testbench: output current, saturation, enable time
* ============================================================================
* tail.sp  tail mirror current, saturation and enable time
* ============================================================================

* Supplies and reference
v_supply vdd_src 0   {vdd}
r_supply vdd_src vdd 1
i_ref_step vdd iref_step 50u
i_ref_on   vdd iref_on   50u
i_ref_off  vdd iref_off  50u

* Enable edge at 30 ns, held high, held low
v_en_step en_step_src 0 pwl(0 0 30n 0 30.1n {vdd})
v_en_on   en_on_src   0 {vdd}
r_en_step en_step_src en_step 200
r_en_on   en_on_src   en_on   200
r_en_off  0           en_off  200

* Drains held by sources
v_drain_on   drain_on   0 0.3
v_drain_off  drain_off  0 {vdd}

* Core pair as the load of the enable copy
* The tank nodes are joined, so the pair sits at its DC point and cannot
* oscillate. The tail node rises to about 0.7 V while EN is low and falls
* to its own level after the edge, as in the VCO, which the tracking
* reference must follow.
x_pair_step  tank_step tank_step pair_step vdd 0 laitune_gm
v_meter_step pair_step drain_step 0

x_step iref_step en_step drain_step vdd 0 laitune_tail
x_on   iref_on   en_on   drain_on   vdd 0 laitune_tail
x_off  iref_off  en_off  drain_off  vdd 0 laitune_tail

.option method=gear reltol=1e-4
.control

* ---------------------------------------------------------------- enable
tran 10p 80n
let i_step = i(v_meter_step)
let i_off  = -i(v_drain_off)
meas tran i_final avg i_step from=75n to=80n
meas tran i_idle  avg i_step from=25n to=29n
meas tran i_leak  avg i_off  from=75n to=80n
let i_90 = 0.9*i_final
let v_half = vdd*0.5
meas tran t_edge when v(en_step)=v_half rise=1
meas tran t_90   when i_step=i_90 cross=last
let t_on_ns    = (t_90 - t_edge)*1e9
let ioff_ua    = max(i_idle, i_leak)*1e6
meas tran v_tail avg v(drain_step) from=75n to=80n
let tail_mv    = v_tail*1e3
echo "t_on_ns = $&t_on_ns"
echo "tail_mv = $&tail_mv"
echo "ioff_ua = $&ioff_ua"

* ---------------------------------------------------------------- output curve
dc v_drain_on 0 0.6 2m
let i_on = -i(v_drain_on)*1e3
meas dc i_80  find i_on at=0.08
meas dc i_100 find i_on at=0.1
meas dc i_300 find i_on at=0.3
meas dc i_500 find i_on at=0.5
let i_sat = 0.95*i_300
meas dc v_sat when i_on=i_sat cross=1
let vds_sat_mv = v_sat*1e3
echo "itail_80mv_ma = $&i_80"
echo "itail_100mv_ma = $&i_100"
echo "itail_300mv_ma = $&i_300"
echo "itail_500mv_ma = $&i_500"
echo "vds_sat_mv = $&vds_sat_mv"
.endc
.end
