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
let dead = 0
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

  * probe check
  * A probe whose both names are missing from the netlist would sit on
  * stubs and read a flat line, and the peaks above would then be those
  * of the wells and rails alone. Each probe must show what its net does:
  * the gates swing with the tank, the tail rises at EN, the switch gate
  * sits at vdd in the low band and the open switch nodes near 0.55 vdd in
  * the high band.
  let gate_swing = vecmax(v(probe_gate_p)) - vecmin(v(probe_gate_p))
  let gate_swing_n = vecmax(v(probe_gate_n)) - vecmin(v(probe_gate_n))
  let tail_swing = vecmax(v(probe_tail)) - vecmin(v(probe_tail))
  let switch_top = vecmax(v(probe_switch))
  let node_top = vecmax(v(probe_node_p))
  let node_top_n = vecmax(v(probe_node_n))
  let vdd_top = vecmax(v(vdd))
  echo "band $&run probes: gate swing $&gate_swing and $&gate_swing_n V, tail swing $&tail_swing V, switch gate top $&switch_top V, switch nodes top $&node_top and $&node_top_n V"
  if gate_swing < 0.1
    let dead = dead + 1
  end
  if gate_swing_n < 0.1
    let dead = dead + 1
  end
  if tail_swing < 0.05
    let dead = dead + 1
  end
  if run = 0
    if switch_top < 0.5*vdd_top
      let dead = dead + 1
    end
  else
    if node_top < 0.25*vdd_top
      let dead = dead + 1
    end
    if node_top_n < 0.25*vdd_top
      let dead = dead + 1
    end
  end
  let run = run + 1
end

* ---------------------------------------------------------------- figures
* The row reads oxide_peak_v. With rail set, the figure is oxide_rail_v,
* recorded for the datasheet by make oxide-rail outside CI.
let worst = vecmax(peak[0,1])
if dead > 0
  echo "oxide: $&dead probe checks read no signal, so no figure is printed"
else
  if rail_now > 0.5
    let oxide_rail_v = worst
    echo "oxide_rail_v = $&oxide_rail_v"
  else
    let oxide_peak_v = worst
    echo "oxide_peak_v = $&oxide_peak_v"
  end
end
.endc
.end
