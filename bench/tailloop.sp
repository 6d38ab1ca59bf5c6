* Laitune tailloop: loop gain of the tail reference loop by double injection
* ============================================================================
* tailloop.sp  phase margin of the tail reference loop
* ============================================================================
* Run by bench/loop.tcl, which adds the corner, the tail, the pair, the
* coil and two cut copies of the tail after this title:
*   laitune_tail_cut_gate    the follower's gate (xmf) leaves the iref port
*                            for iref_cut, the loop's load side
*   laitune_tail_cut_source  the follower's source (xmf) leaves the bias
*                            net for bias_cut, the loop's driver side
* The reference loop runs through the follower, so each cut breaks it.
* Paths around the follower through device capacitances (xmc's gate-source
* and xmo's gate-drain) stay whole at both cuts; the two cuts agree within
* 0.001 deg, so they move nothing that the agreement check resolves.
* The voltage source sits in series with the load side at its
* positive end, the current source feeds the driver side, and the two AC
* runs drive one of them each.
*
* The loop is measured in both states of the bypass. The open copies sit
* at the settled point with the bypass open. The closed copies have their
* timer node held at vss by a source, so their bypass stays closed and the
* whole filtered gate loads the bias, as during start-up.

* ---------------------------------------------------------------- supply and pins
* The supply is ideal. A supply resistance closes a second loop through
* the rail and the core's current, which neither cut breaks: with 1 ohm the
* two cuts differ by 0.36 deg at ss (design notes, section 25). Each copy
* has its own EN resistor from an ideal source and its own 50 uA reference.
v_supply  vdd      0  {vdd}
v_en      en_src   0  {vdd}

* ---------------------------------------------------------------- core loads
* Each tail carries the real pair with its drains joined through the coil,
* so the tail node finds its own level at every corner (62 mV at ss). The
* tail's reference tracks that node, and a fixed source here would hide the
* path from the tail back to the reference.

* ---------------------------------------------------------------- open bypass, cut at the follower gate
r_en_open_gate      en_src   en_og   200
i_ref_open_gate     vdd   og_drv  50u
x_open_gate  og_drv en_og tail_og vdd 0 og_ld laitune_tail_cut_gate
x_gm_open_gate    tank_p_og tank_n_og tail_og vdd 0 laitune_gm
x_coil_open_gate  tank_p_og tank_n_og ct_og 0 laitune_coil
v_inj_open_gate   og_ld  og_drv  dc 0 ac 1
i_inj_open_gate   0      og_drv  dc 0 ac 0

* ---------------------------------------------------------------- open bypass, cut at the follower source
r_en_open_source      en_src   en_os   200
i_ref_open_source     vdd   iref_os 50u
x_open_source  iref_os en_os tail_os vdd 0 os_ld os_drv laitune_tail_cut_source
x_gm_open_source    tank_p_os tank_n_os tail_os vdd 0 laitune_gm
x_coil_open_source  tank_p_os tank_n_os ct_os 0 laitune_coil
v_inj_open_source   os_ld  os_drv  dc 0 ac 1
i_inj_open_source   0      os_drv  dc 0 ac 0

* ---------------------------------------------------------------- closed bypass, cut at the follower gate
r_en_closed_gate      en_src   en_cg   200
i_ref_closed_gate     vdd   cg_drv  50u
x_closed_gate  cg_drv en_cg tail_cg vdd 0 cg_ld laitune_tail_cut_gate
x_gm_closed_gate    tank_p_cg tank_n_cg tail_cg vdd 0 laitune_gm
x_coil_closed_gate  tank_p_cg tank_n_cg ct_cg 0 laitune_coil
v_inj_closed_gate   cg_ld  cg_drv  dc 0 ac 1
i_inj_closed_gate   0      cg_drv  dc 0 ac 0
v_timer_closed_gate x_closed_gate.tnode 0 0

* ---------------------------------------------------------------- closed bypass, cut at the follower source
r_en_closed_source      en_src   en_cs   200
i_ref_closed_source     vdd   iref_cs 50u
x_closed_source  iref_cs en_cs tail_cs vdd 0 cs_ld cs_drv laitune_tail_cut_source
x_gm_closed_source    tank_p_cs tank_n_cs tail_cs vdd 0 laitune_gm
x_coil_closed_source  tank_p_cs tank_n_cs ct_cs 0 laitune_coil
v_inj_closed_source   cs_ld  cs_drv  dc 0 ac 1
i_inj_closed_source   0      cs_drv  dc 0 ac 0
v_timer_closed_source x_closed_source.tnode 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_mv = v(tail_og)*1e3
let tail_closed_mv = v(tail_cg)*1e3
echo "tail_mv = $&tail_mv"
echo "tail_closed_mv = $&tail_closed_mv"

* Each copy must sit in the state that it stands for.
let open_high = vecmax(v(x_open_gate.bypn))
let open_other = vecmax(v(x_open_source.bypn))
let closed_low = vecmin(v(x_closed_gate.bypn))
let closed_other = vecmin(v(x_closed_source.bypn))
if open_high > 0.1 or open_other > 0.1 or closed_low < v(vdd) - 0.1 or closed_other < v(vdd) - 0.1
  echo "tailloop: a copy is not in its bypass state, no phase margin"
  quit 1
end

* voltage injection
ac dec 40 1e3 1e10
* current injection
alter @v_inj_open_gate[acmag]=0
alter @v_inj_open_source[acmag]=0
alter @v_inj_closed_gate[acmag]=0
alter @v_inj_closed_source[acmag]=0
alter @i_inj_open_gate[acmag]=1
alter @i_inj_open_source[acmag]=1
alter @i_inj_closed_gate[acmag]=1
alter @i_inj_closed_source[acmag]=1
ac dec 40 1e3 1e10

let open_gate_drv_re     = real(ac1.v(og_drv))
let open_gate_drv_im     = imag(ac1.v(og_drv))
let open_gate_ld_re      = real(ac1.v(og_ld))
let open_gate_ld_im      = imag(ac1.v(og_ld))
let open_gate_i_re       = real(ac2.i(v_inj_open_gate))
let open_gate_i_im       = imag(ac2.i(v_inj_open_gate))
let open_source_drv_re   = real(ac1.v(os_drv))
let open_source_drv_im   = imag(ac1.v(os_drv))
let open_source_ld_re    = real(ac1.v(os_ld))
let open_source_ld_im    = imag(ac1.v(os_ld))
let open_source_i_re     = real(ac2.i(v_inj_open_source))
let open_source_i_im     = imag(ac2.i(v_inj_open_source))
let closed_gate_drv_re   = real(ac1.v(cg_drv))
let closed_gate_drv_im   = imag(ac1.v(cg_drv))
let closed_gate_ld_re    = real(ac1.v(cg_ld))
let closed_gate_ld_im    = imag(ac1.v(cg_ld))
let closed_gate_i_re     = real(ac2.i(v_inj_closed_gate))
let closed_gate_i_im     = imag(ac2.i(v_inj_closed_gate))
let closed_source_drv_re = real(ac1.v(cs_drv))
let closed_source_drv_im = imag(ac1.v(cs_drv))
let closed_source_ld_re  = real(ac1.v(cs_ld))
let closed_source_ld_im  = imag(ac1.v(cs_ld))
let closed_source_i_re   = real(ac2.i(v_inj_closed_source))
let closed_source_i_im   = imag(ac2.i(v_inj_closed_source))
wrdata injection.dat open_gate_drv_re open_gate_drv_im open_gate_ld_re open_gate_ld_im open_gate_i_re open_gate_i_im open_source_drv_re open_source_drv_im open_source_ld_re open_source_ld_im open_source_i_re open_source_i_im closed_gate_drv_re closed_gate_drv_im closed_gate_ld_re closed_gate_ld_im closed_gate_i_re closed_gate_i_im closed_source_drv_re closed_source_drv_im closed_source_ld_re closed_source_ld_im closed_source_i_re closed_source_i_im
.endc
.end
