* Laitune bufloop: loop gain of the buffer self-bias loop
* ============================================================================
* bufloop.sp  phase margin of the buffer self-bias loop
* ============================================================================
* The loop is cut between the first-stage input (gate) and output (first).
* Neither is a pin, so each is held through 1 F from an AC source in its own
* copy of the buffer: x_forward gives first/gate and x_return gives
* gate/first. The capacitors are open at DC and leave the bias untouched.

* ---------------------------------------------------------------- supply and pins
v_supply  vdd_src 0       {vdd}
r_supply  vdd_src vdd     1
v_en      en_src  0       {vdd}
r_en      en_src  en      200
v_tank    tank_src 0      0.6

* ---------------------------------------------------------------- buffers
r_tank_forward tank_src tank_forward 200
r_tank_return  tank_src tank_return  200
x_forward tank_forward clk_forward en vdd 0 laitune_buffer
x_return  tank_return  clk_return  en vdd 0 laitune_buffer

* ---------------------------------------------------------------- prescaler loads
x_load_forward clk_forward 0 cap_cmim w=4.43u l=4.43u
x_load_return  clk_return  0 cap_cmim w=4.43u l=4.43u
c_wire_forward clk_forward 0 10f
c_wire_return  clk_return  0 10f

* ---------------------------------------------------------------- loop cut
v_drive_forward drive_forward 0 dc 0 ac 1
v_drive_return  drive_return  0 dc 0 ac 1
c_drive_forward drive_forward x_forward.gate 1
c_drive_return  drive_return  x_return.first 1

.control
set num_threads=1
op
ac dec 40 1e5 1e11

let forward   = v(x_forward.first)/v(x_forward.gate)
let feedback  = v(x_return.gate)/v(x_return.first)
let loop_gain = -forward*feedback
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let last      = length(gain_db) - 1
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
  echo "bufloop: the loop gain never crosses unity, no phase margin"
end
.endc
.end
