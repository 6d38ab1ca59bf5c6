* Laitune tailloop: loop gain of the tail reference loop
* ============================================================================
* tailloop.sp  phase margin of the tail reference loop
* ============================================================================
* The loop is cut at the diode node bias, which is not a pin. Each copy of
* the tail holds one side of the cut through 1 F from an AC source: x_tail
* gives iref/bias through the reference pair and x_return gives bias/iref
* through the follower. The capacitors are open at DC and leave the bias
* untouched.

* ---------------------------------------------------------------- supply and pins
v_supply         vdd_src   0            {vdd}
r_supply         vdd_src   vdd          1
r_supply_return  vdd_src   vdd_return   1
v_en             en_src    0            {vdd}
r_en             en_src    en           200

* ---------------------------------------------------------------- references
i_ref            vdd         iref         50u
i_ref_return     vdd_return  iref_return  50u

* ---------------------------------------------------------------- core loads
* Each tail carries the real pair with its drains joined through the coil,
* so the tail node finds its own level at every corner (62 mV at ss). The
* tail's reference tracks that node, and a fixed source here would hide the
* path from the tail back to the reference.
.include ../ip/laitune_coil.spice
x_gm             tank_p         tank_n         tail         vdd         0  laitune_gm
x_gm_return      tank_p_return  tank_n_return  tail_return  vdd_return  0  laitune_gm
x_coil           tank_p         tank_n         coil_ct                   0  laitune_coil
x_coil_return    tank_p_return  tank_n_return  coil_ct_return            0  laitune_coil

* ---------------------------------------------------------------- tails
x_tail    iref         en  tail         vdd         0  laitune_tail
x_return  iref_return  en  tail_return  vdd_return  0  laitune_tail

* ---------------------------------------------------------------- loop cut
v_drive          drive         0              dc 0 ac 1
v_drive_return   drive_return  0              dc 0 ac 1
c_drive          drive         x_tail.bias    1
c_drive_return   drive_return  iref_return    1

.control
set num_threads=1
op
let tail_mv = v(tail)*1e3
echo "tail_mv = $&tail_mv"
ac dec 40 1e3 1e10

let mirror     = v(iref)/v(x_tail.bias)
let follower   = v(x_return.bias)/v(iref_return)
let loop_gain  = -mirror*follower
let gain_db    = db(loop_gain)
let phase_deg  = 180/pi*cph(loop_gain)
let last       = length(gain_db) - 1
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"

* A loop that never reaches unity gain prints no margin, and so fails its row.
if gain_db[0] > 0 and gain_db[last] < 0
  meas ac f_unity when gain_db=0 cross=1
  meas ac phase_unity find phase_deg when gain_db=0 cross=1
  let f_unity_mhz = f_unity*1e-6
  let pm_deg = 180 + phase_unity
  echo "f_unity_mhz = $&f_unity_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "tailloop: the loop gain never crosses unity, no phase margin"
end
.endc
.end
