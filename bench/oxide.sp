* Laitune oxide: peak gate-oxide voltage of the band switch, varactor and gm pairs
* ============================================================================
* oxide.sp  peak gate-to-channel voltage, both bands, EN edge included
* ============================================================================
.param band_sel = 0
.param rail     = 0
.param tune_sense_gain = 0
.include fixture.sp

v_supply vdd_src   0 {vdd}
v_en     en_src    0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src  0 {band_sel*vdd}

* Tune steps
* The EN edge is taken at the top of the tune range, where the common-mode
* step pulls the varactor gates furthest below the wells. The low end
* follows by continuation. With rail set, vtune stays at the supply, as an
* unlocked loop would leave it.
.param vtune_top = {rail*vdd + (1 - rail)*1.1}
.param vtune_end = {rail*vdd + (1 - rail)*0.1}
v_tune   vtune_src 0 pwl(0 {vtune_top} 150n {vtune_top} 150.1n {vtune_end} 250n {vtune_end})
v_rail_mark rail_mark 0 {rail}

.option method=gear reltol=1e-4
* Inner-net probes
* The schematic and the extracted core name the core's inner nets
* differently (xvar.gate_p against xvar_gate_p), and the sign-off renames
* neither at the top of a deck nor in its control block. Each probe node is
* tied to both names through 1 mohm, and the name that the netlist lacks
* is a stub.
r_probe_tail     probe_tail     x_vco.xcore.tail 1m
r_probe_gate_p_sch probe_gate_p x_vco.xcore.xvar.gate_p 1m
r_probe_gate_p_ext probe_gate_p x_vco.xcore.xvar_gate_p 1m
r_probe_gate_n_sch probe_gate_n x_vco.xcore.xvar.gate_n 1m
r_probe_gate_n_ext probe_gate_n x_vco.xcore.xvar_gate_n 1m
r_probe_switch_sch probe_switch x_vco.xcore.xband.switch_gate 1m
r_probe_switch_ext probe_switch x_vco.xcore.xband_switch_gate 1m
r_probe_node_p_sch probe_node_p x_vco.xcore.xband.node_p 1m
r_probe_node_p_ext probe_node_p x_vco.xcore.xband_node_p 1m
r_probe_node_n_sch probe_node_n x_vco.xcore.xband.node_n 1m
r_probe_node_n_ext probe_node_n x_vco.xcore.xband_node_n 1m

.save v(tank_p) v(tank_n) v(vdd) v(vtune) v(probe_tail) v(rail_mark)
+ v(probe_gate_p) v(probe_gate_n) v(probe_switch) v(probe_node_p) v(probe_node_n)
.control
set num_threads=1
let peak = vector(2)
let run = 0

* ---------------------------------------------------------------- runs
* Run 0 is the low band, run 1 the high band.
while run < 2
  alterparam band_sel = $&run
  reset
  tran 5p 250n 0 5p

  * gate against source and drain of each device on the tank swing
  let ox = vector(9)
  let ox[0] = vecmax(abs(v(vtune) - v(probe_gate_p)))
  let ox[1] = vecmax(abs(v(vtune) - v(probe_gate_n)))
  let ox[2] = vecmax(abs(v(probe_switch) - v(probe_node_p)))
  let ox[3] = vecmax(abs(v(probe_switch) - v(probe_node_n)))
  let ox[4] = vecmax(abs(v(tank_n) - v(probe_tail)))
  let ox[5] = vecmax(abs(v(tank_p) - v(probe_tail)))
  let ox[6] = vecmax(abs(v(tank_p) - v(tank_n)))
  let ox[7] = vecmax(abs(v(tank_n) - v(vdd)))
  let ox[8] = vecmax(abs(v(tank_p) - v(vdd)))
  let varactor = vecmax(ox[0,1])
  let switch   = vecmax(ox[2,3])
  let pairs    = vecmax(ox[4,8])
  let rail_now = v(rail_mark)[0]
  echo "band $&run rail $&rail_now: varactor $&varactor V, switch $&switch V, pairs $&pairs V"
  let peak[run] = vecmax(ox)
  let run = run + 1
end

* ---------------------------------------------------------------- figures
* The row reads oxide_peak_v. With rail set, the figure is oxide_rail_v,
* recorded for the datasheet by make oxide-rail outside CI.
let worst = vecmax(peak[0,1])
if rail_now > 0.5
  let oxide_rail_v = worst
  echo "oxide_rail_v = $&oxide_rail_v"
else
  let oxide_peak_v = worst
  echo "oxide_peak_v = $&oxide_peak_v"
end
.endc
.end
