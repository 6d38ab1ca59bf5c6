* laitune_tail block testbench: output current, saturation, enable time
* ============================================================================
* tail.sp  tail enable time, bypass, leakage and output curve
* ============================================================================

* ---------------------------------------------------------------- supplies
v_supply vdd_src 0   {vdd}
r_supply vdd_src vdd 1
i_ref_step vdd iref_step 50u
i_ref_on   vdd iref_on   50u
i_ref_off  vdd iref_off  50u

* ---------------------------------------------------------------- enable
* Four rising edges. The first starts from a long EN-low state, the others
* follow EN-low gaps of 3, 20 and 60 ns after the bypass has released.
v_en_step en_step_src 0 pwl(0 0 30n 0 30.1n {vdd}
+                           150n {vdd} 150.1n 0 153n 0 153.1n {vdd}
+                           270n {vdd} 270.1n 0 290n 0 290.1n {vdd}
+                           410n {vdd} 410.1n 0 470n 0 470.1n {vdd})
v_en_on   en_on_src   0 {vdd}
r_en_step en_step_src en_step 200
r_en_on   en_on_src   en_on   200
r_en_off  0           en_off  200

* ---------------------------------------------------------------- drains
v_drain_on   drain_on   0 dc 0.3 ac 1
v_drain_off  drain_off  0 {vdd}

* ---------------------------------------------------------------- core pair load
* The tank nodes are joined, so the pair sits at its DC point and cannot
* oscillate. The tail node rises to about 0.7 V while EN is low and falls
* to its own level after the edge, as in the VCO, which the tracking
* reference must follow.
x_pair_step  tank_step tank_step pair_step vdd 0 laitune_gm
v_meter_step pair_step drain_step 0

* ---------------------------------------------------------------- tails
x_step iref_step en_step drain_step vdd 0 laitune_tail
x_on   iref_on   en_on   drain_on   vdd 0 laitune_tail
x_off  iref_off  en_off  drain_off  vdd 0 laitune_tail
i_gate_test 0 x_on.gate dc 0 ac 0

.option method=gear reltol=1e-4
.control
save v(vdd) v(en_step) i(v_meter_step) v(drain_step) i(v_drain_off)
+    v(x_step.gate) v(x_step.fast) v(x_step.tnode) v(x_step.bypn) v(x_step.byp_b)
+    v(x_on.gate) v(x_on.fast) v(x_on.bypn) i(v_drain_on)

* ---------------------------------------------------------------- enable edges
tran 50p 600n
let i_step = i(v_meter_step)
let i_off  = -i(v_drain_off)
let v_half  = 0.5*v(vdd)[0]
let v_reset = 0.1*v(vdd)[0]
meas tran i_idle avg i_step from=25n to=29n
meas tran i_leak avg i_off  from=140n to=149n

* Each EN-high period is read on its own: the settled current before EN
* falls, the last crossing of 90% of it, and the bypass release.
let t_on_ns   = vector(4)
let bypass_ns = vector(4)
let t_end     = vector(4)
let t_end[0] = 150n
let t_end[1] = 270n
let t_end[2] = 410n
let t_end[3] = 600n
let k = 0
while k < 4
  let rise = k + 1
  let stop = t_end[k]
  let settled = stop - 6n
  let settled_end = stop - 1n
  meas tran t_rise when v(en_step)=v_half rise=$&rise
  meas tran i_final avg i_step from=$&settled to=$&settled_end
  let i_90 = 0.9*i_final

  * A short gap can leave the current above 90% throughout, and the
  * crossing search then fails and keeps the last period's value. The
  * current's minimum over the whole period decides which case it is.
  let t_90 = 0
  meas tran i_least min i_step from=$&t_rise to=$&settled_end
  if i_least < i_90
    meas tran t_90 when i_step=i_90 cross=last from=$&t_rise to=$&settled_end
    if t_90 < t_rise
      echo "tail: no 90% crossing in EN-high period $&rise"
      quit 1
    end
  else
    let t_90 = t_rise
  end
  meas tran t_release when v(x_step.bypn)=v_half fall=$&rise
  if t_release < t_rise or t_release > stop
    echo "tail: no bypass release in EN-high period $&rise"
    quit 1
  end
  let t_on_ns[k]   = (t_90 - t_rise)*1e9
  let bypass_ns[k] = (t_release - t_rise)*1e9
  if k = 0
    let t_release_first = t_release
    let i_first = i_final
    meas tran v_tail avg v(drain_step) from=$&settled to=$&settled_end
    set v_tail_value = "$&v_tail"
  end
  let k = k + 1
end

* The timer node must be back near vss within a few ns of each EN fall.
let reset_ns = 0
let k = 1
while k < 4
  meas tran t_fall when v(en_step)=v_half fall=$&k
  meas tran t_reset when v(x_step.tnode)=v_reset fall=$&k
  let reset = (t_reset - t_fall)*1e9
  if reset > reset_ns
    let reset_ns = reset
  end
  let k = k + 1
end

* ---------------------------------------------------------------- release step
* The PMOS half of the bypass turns off an inverter delay ahead of bypn,
* so the gate is read 1 ns before that first edge and again 3 to 6 ns
* after bypn. The bias may still drift while the bypass is closed, and the
* gate's slope over the 10 ns before the edge is taken off the step.
meas tran t_first_edge when v(x_step.byp_b)=v_half rise=1
let before_time = t_first_edge - 1n
let slope_start = t_first_edge - 11n
let after_start = t_release_first + 3n
let after_end   = t_release_first + 6n
let after_mid   = t_release_first + 4.5n
meas tran gate_early  find v(x_step.gate) at=$&slope_start
meas tran gate_before find v(x_step.gate) at=$&before_time
meas tran gate_after  avg  v(x_step.gate) from=$&after_start to=$&after_end
let gate_slope          = (gate_before - gate_early)/10n
let gate_drift_mv       = (gate_before - gate_early)*1e3
let release_step_mv     = (gate_after - gate_before - gate_slope*(after_mid - before_time))*1e3
let release_step_abs_mv = abs(release_step_mv)

* The offset that the filter then carries against the settled bias at the
* end of the first EN-high period, the bias's own settling included.
let settled_start = t_end[0] - 6n
let settled_end   = t_end[0] - 1n
meas tran fast_settled avg v(x_step.fast) from=$&settled_start to=$&settled_end
let release_offset_mv = (gate_after - fast_settled)*1e3

let t_on_first_ns   = t_on_ns[0]
let t_on_gap3_ns    = t_on_ns[1]
let t_on_gap20_ns   = t_on_ns[2]
let t_on_gap60_ns   = t_on_ns[3]
let bypass_first_ns = bypass_ns[0]
let bypass_gap3_ns  = bypass_ns[1]
let bypass_gap20_ns = bypass_ns[2]
let bypass_gap60_ns = bypass_ns[3]
let bypass_min_ns   = vecmin(bypass_ns)
let bypass_max_ns   = vecmax(bypass_ns)
let t_on_worst_ns   = vecmax(t_on_ns)
let tail_mv  = v_tail*1e3
let itail_ma = i_first*1e3
let ioff_ua  = vecmax(i_idle, i_leak)*1e6
echo "t_on_ns = $&t_on_worst_ns"
echo "t_on_first_ns = $&t_on_first_ns"
echo "t_on_gap3_ns = $&t_on_gap3_ns"
echo "t_on_gap20_ns = $&t_on_gap20_ns"
echo "t_on_gap60_ns = $&t_on_gap60_ns"
echo "bypass_first_ns = $&bypass_first_ns"
echo "bypass_gap3_ns = $&bypass_gap3_ns"
echo "bypass_gap20_ns = $&bypass_gap20_ns"
echo "bypass_gap60_ns = $&bypass_gap60_ns"
echo "bypass_min_ns = $&bypass_min_ns"
echo "bypass_max_ns = $&bypass_max_ns"
echo "reset_ns = $&reset_ns"
echo "release_step_mv = $&release_step_mv"
echo "release_step_abs_mv = $&release_step_abs_mv"
echo "gate_drift_mv = $&gate_drift_mv"
echo "release_offset_mv = $&release_offset_mv"
echo "itail_ma = $&itail_ma"
echo "tail_mv = $&tail_mv"
echo "ioff_ua = $&ioff_ua"

* ---------------------------------------------------------------- leakage and kick
* With EN high and the timer run out, the bypass is open and the gate
* follows the bias only through the filter. Leakage into the gate leaves
* its offset across the filter resistor. Well above the filter corner the
* gate is held by its capacitance alone, so the drain's AC share at the
* gate is Cgd over the gate node's capacitance.
alter v_drain_on dc = $&v_tail
op
let leak_offset_mv = (v(x_on.gate) - v(x_on.fast))*1e3
let bypass_open_v  = v(x_on.bypn)
if bypass_open_v > 0.1
  echo "tail: the bypass of the EN-high copy is not open"
  quit 1
end
echo "leak_offset_mv = $&leak_offset_mv"

* The ratio is held over the tail node's range in oscillation, 150 to
* 300 mV, because the VCO's tail stays at 165 mV or more at ss. The pair
* of this bench sits at its DC point, lower than that. At 80 mV the output
* works in its knee and the figure is printed for information only.
alter v_drain_on dc = 0.08
ac lin 1 20meg 20meg
let cgd_knee_pct = mag(v(x_on.gate))*100
set cgd_knee_value = "$&cgd_knee_pct"
alter v_drain_on dc = 0.15
ac lin 1 20meg 20meg
let cgd_low_pct = mag(v(x_on.gate))*100
set cgd_low_value = "$&cgd_low_pct"
alter v_drain_on dc = 0.3
ac lin 1 20meg 20meg
let cgd_knee_pct  = $cgd_knee_value
let cgd_low_pct   = $cgd_low_value
let cgd_high_pct  = mag(v(x_on.gate))*100
let cgd_ratio_pct = vecmax(cgd_low_pct, cgd_high_pct)
echo "cgd_80mv_pct = $&cgd_knee_pct"
echo "cgd_150mv_pct = $&cgd_low_pct"
echo "cgd_300mv_pct = $&cgd_high_pct"
echo "cgd_ratio_pct = $&cgd_ratio_pct"

* ---------------------------------------------------------------- filter
* A test current into the gate of the settled copy: at 20 MHz the gate
* node's capacitance alone carries it, at 10 Hz the filter resistor does.
alter v_drain_on dc = $v_tail_value
alter @v_drain_on[acmag] = 0
alter @i_gate_test[acmag] = 1
ac lin 1 20meg 20meg
let gate_pf = 1e12/(2*pi*20e6*mag(v(x_on.gate)))
set gate_pf_value = "$&gate_pf"
ac lin 1 10 10
let gate_pf     = $gate_pf_value
let filter_mohm = mag(v(x_on.gate))*1e-6
* R times C squared in 1e-15 ohm F^2
let filter_rc2  = filter_mohm*gate_pf*gate_pf*1e-3
echo "gate_pf = $&gate_pf"
echo "filter_mohm = $&filter_mohm"
echo "filter_rc2 = $&filter_rc2"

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
