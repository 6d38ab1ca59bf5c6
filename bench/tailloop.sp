* Laitune tailloop: loop gain of the tail reference loop
* ============================================================================
* tailloop.sp  phase margin of the tail reference loop
* ============================================================================
* The loop is cut at the diode node bias, which is not a pin. Each copy of
* the tail holds one side of the cut through 1 F from an AC source: x_tail
* gives iref/bias through the reference pair and x_return gives bias/iref
* through the follower. The capacitors are open at DC and leave the bias
* untouched.
*
* The loop is measured twice. The open pair sits at the settled point with
* the bypass open. The closed pair has its timer node held at vss by a
* source, so its bypass stays closed and the whole filtered gate loads the
* bias, as during start-up.

* ---------------------------------------------------------------- supply and pins
v_supply         vdd_src   0            {vdd}
r_supply         vdd_src   vdd          1
r_supply_return  vdd_src   vdd_return   1
r_supply_closed  vdd_src   vdd_closed   1
r_supply_closed_return  vdd_src  vdd_closed_return  1
v_en             en_src    0            {vdd}
r_en             en_src    en           200

* ---------------------------------------------------------------- references
i_ref                vdd                iref                50u
i_ref_return         vdd_return         iref_return         50u
i_ref_closed         vdd_closed         iref_closed         50u
i_ref_closed_return  vdd_closed_return  iref_closed_return  50u

* ---------------------------------------------------------------- core loads
* Each tail carries the real pair with its drains joined through the coil,
* so the tail node finds its own level at every corner (62 mV at ss). The
* tail's reference tracks that node, and a fixed source here would hide the
* path from the tail back to the reference.
.include ../ip/laitune_coil.spice
x_gm                  tank_p                tank_n                tail                vdd                0  laitune_gm
x_gm_return           tank_p_return         tank_n_return         tail_return         vdd_return         0  laitune_gm
x_gm_closed           tank_p_closed         tank_n_closed         tail_closed         vdd_closed         0  laitune_gm
x_gm_closed_return    tank_p_closed_return  tank_n_closed_return  tail_closed_return  vdd_closed_return  0  laitune_gm
x_coil                tank_p                tank_n                coil_ct                                 0  laitune_coil
x_coil_return         tank_p_return         tank_n_return         coil_ct_return                          0  laitune_coil
x_coil_closed         tank_p_closed         tank_n_closed         coil_ct_closed                          0  laitune_coil
x_coil_closed_return  tank_p_closed_return  tank_n_closed_return  coil_ct_closed_return                   0  laitune_coil

* ---------------------------------------------------------------- tails
x_tail            iref                en  tail                vdd                0  laitune_tail
x_return          iref_return         en  tail_return         vdd_return         0  laitune_tail
x_closed          iref_closed         en  tail_closed         vdd_closed         0  laitune_tail
x_closed_return   iref_closed_return  en  tail_closed_return  vdd_closed_return  0  laitune_tail

* ---------------------------------------------------------------- bypass held closed
v_timer_closed         x_closed.tnode         0  0
v_timer_closed_return  x_closed_return.tnode  0  0

* ---------------------------------------------------------------- loop cut
v_drive                 drive                 0                         dc 0 ac 1
v_drive_return          drive_return          0                         dc 0 ac 1
v_drive_closed          drive_closed          0                         dc 0 ac 1
v_drive_closed_return   drive_closed_return   0                         dc 0 ac 1
c_drive                 drive                 x_tail.bias               1
c_drive_return          drive_return          iref_return               1
c_drive_closed          drive_closed          x_closed.bias             1
c_drive_closed_return   drive_closed_return   iref_closed_return        1

.control
set num_threads=1
op
let tail_mv = v(tail)*1e3
let tail_closed_mv = v(tail_closed)*1e3
let bypass_open_v = v(x_tail.bypn)
let bypass_closed_v = v(x_closed.bypn)
echo "tail_mv = $&tail_mv"
echo "tail_closed_mv = $&tail_closed_mv"

* Each copy must sit in the state that it stands for.
if bypass_open_v > 0.1 or bypass_closed_v < v(vdd) - 0.1
  echo "tailloop: a copy is not in its bypass state, no phase margin"
  quit 1
end

ac dec 40 1e3 1e10

* ---------------------------------------------------------------- margins
* A loop that never reaches unity gain prints no margin, and so fails its row.
let mirror     = v(iref)/v(x_tail.bias)
let follower   = v(x_return.bias)/v(iref_return)
let loop_gain  = -mirror*follower
let gain_db    = db(loop_gain)
let phase_deg  = 180/pi*cph(loop_gain)
let last       = length(gain_db) - 1
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
if gain_db[0] > 0 and gain_db[last] < 0
  meas ac f_unity when gain_db=0 cross=1
  meas ac phase_unity find phase_deg when gain_db=0 cross=1
  let f_unity_mhz = f_unity*1e-6
  let pm_open_deg = 180 + phase_unity
  echo "f_unity_mhz = $&f_unity_mhz"
  echo "pm_open_deg = $&pm_open_deg"
else
  echo "tailloop: the open-bypass loop never crosses unity, no phase margin"
  quit 1
end

let mirror_closed     = v(iref_closed)/v(x_closed.bias)
let follower_closed   = v(x_closed_return.bias)/v(iref_closed_return)
let loop_closed       = -mirror_closed*follower_closed
let gain_closed_db    = db(loop_closed)
let phase_closed_deg  = 180/pi*cph(loop_closed)
let dc_gain_closed_db = gain_closed_db[0]
echo "dc_gain_closed_db = $&dc_gain_closed_db"
if gain_closed_db[0] > 0 and gain_closed_db[last] < 0
  meas ac f_unity_closed when gain_closed_db=0 cross=1
  meas ac phase_unity_closed find phase_closed_deg when gain_closed_db=0 cross=1
  let f_unity_closed_mhz = f_unity_closed*1e-6
  let pm_closed_deg = 180 + phase_unity_closed
  echo "f_unity_closed_mhz = $&f_unity_closed_mhz"
  echo "pm_closed_deg = $&pm_closed_deg"
else
  echo "tailloop: the closed-bypass loop never crosses unity, no phase margin"
  quit 1
end

* The row holds the worse of the two states.
if pm_open_deg < pm_closed_deg
  let pm_deg = pm_open_deg
else
  let pm_deg = pm_closed_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
