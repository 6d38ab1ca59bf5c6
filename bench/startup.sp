* Laitune startup: EN edge with a 1 mV differential imbalance, low band, vtune 1.1 V
.param tune_sense_gain = 0
.include fixture.sp

v_supply vdd_src   0 {vdd}
v_en     en_src    0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src  0 0
v_tune   vtune_src 0 1.1

* Imbalance
* A differential charge of 1 mV times the tank's differential capacitance,
* injected at the EN edge through two minimum MIMs from opposite pulses. An
* .ic across the coil is not used because it would start a coil current as
* well. The charge is sized on the least tank capacitance at this point over
* the corners (2.28 pF at ss, from tune_lo), so the imbalance never exceeds
* 1 mV and t90 errs slow.
.param kick_sign = 1
.param c_tank    = 2.28p
.param c_kick    = {1.5e-15*1.14*1.14 + 40e-18*4*1.14}
.param v_kick    = {kick_sign*1m*c_tank/c_kick}
v_kick_p kick_p 0 pulse(0 {v_kick} 1n 100p 100p 1 2)
v_kick_n kick_n 0 pulse(0 {-v_kick} 1n 100p 100p 1 2)
x_kick_p kick_p tank_p cap_cmim w=1.14u l=1.14u
x_kick_n kick_n tank_n cap_cmim w=1.14u l=1.14u

* Inner-net probes
* The schematic and the extracted core name the core's inner nets
* differently (xvar.gate_p against xvar_gate_p), and the sign-off renames
* neither at the top of a deck nor in its control block. Each probe node is
* tied to both names through 1 mohm, and the name that the netlist lacks
* is a stub.
r_probe_gate_p_sch probe_gate_p x_vco.xcore.xvar.gate_p 1m
r_probe_gate_p_ext probe_gate_p x_vco.xcore.xvar_gate_p 1m
r_probe_gate_n_sch probe_gate_n x_vco.xcore.xvar.gate_n 1m
r_probe_gate_n_ext probe_gate_n x_vco.xcore.xvar_gate_n 1m

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 150n 0 5p
let vg_p = v(probe_gate_p)
let vg_n = v(probe_gate_n)
wrdata startup_pos.dat v(tank_p) v(tank_n) v(clk_p) v(clk_n) v(en_src) v(vdd) vg_p vg_n v(vtune)
alterparam kick_sign = -1
reset
tran 5p 150n 0 5p
let vg_p = v(probe_gate_p)
let vg_n = v(probe_gate_n)
wrdata startup_neg.dat v(tank_p) v(tank_n) v(clk_p) v(clk_n) v(en_src) v(vdd) vg_p vg_n v(vtune)
.endc
.end
