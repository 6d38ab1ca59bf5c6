* Laitune buffer block testbench: clock swing, current, input load
* ============================================================================
* buffer.sp  clock buffer swing, current, input load and enable time
* ============================================================================

* ---------------------------------------------------------------- supplies
* Each buffer has its own supply, so that the ripple of one is not read as
* current in another.
v_supply_lo   vdd_lo_src   0           {vdd}
v_supply_hi   vdd_hi_src   0           {vdd}
v_supply_off  vdd_off_src  0           {vdd}
v_supply_step vdd_step_src 0           {vdd}
r_supply_lo   vdd_lo_src   vdd_lo      1
r_supply_hi   vdd_hi_src   vdd_hi      1
r_supply_off  vdd_off_src  vdd_off     1
r_supply_step vdd_step_src vdd_step    1

* ---------------------------------------------------------------- tank drive
* One side of the tank: 0.2 V peak about a 0.6 V common mode, 200 ohm source.
v_tank_lo   tank_lo_src 0  dc 0.6 ac 1 sin(0.6 0.2 2.4g)
v_tank_hi   tank_hi_src 0  dc 0.6 ac 0 sin(0.6 0.2 2.67g)
v_tank_off  tank_off_src 0 dc 0.6
r_tank_lo   tank_lo_src  tank_lo   200
r_tank_hi   tank_hi_src  tank_hi   200
r_tank_off  tank_off_src tank_off  200
r_tank_step tank_hi_src  tank_step 200

* ---------------------------------------------------------------- enable
v_en_on     en_on_src   0 {vdd}
v_en_step   en_step_src 0 pwl(0 0 5n 0 5.1n {vdd})
r_en_on     en_on_src   en_on   200
r_en_off    0           en_off  200
r_en_step   en_step_src en_step 200

* ---------------------------------------------------------------- buffers
x_lo   tank_lo   clk_lo   en_on   vdd_lo  0 laitune_buffer
x_hi   tank_hi   clk_hi   en_on   vdd_hi  0 laitune_buffer
x_off  tank_off  clk_off  en_off  vdd_off 0 laitune_buffer
x_step tank_step clk_step en_step vdd_step 0 laitune_buffer

* ---------------------------------------------------------------- prescaler loads
* Prescaler input (30 fF) and the route to it (10 fF).
x_load_lo   clk_lo   0 cap_cmim w=4.43u l=4.43u
x_load_hi   clk_hi   0 cap_cmim w=4.43u l=4.43u
x_load_off  clk_off  0 cap_cmim w=4.43u l=4.43u
x_load_step clk_step 0 cap_cmim w=4.43u l=4.43u
c_wire_lo   clk_lo   0 10f
c_wire_hi   clk_hi   0 10f
c_wire_off  clk_off  0 10f
c_wire_step clk_step 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1

* ---------------------------------------------------------------- input load
ac lin 2 2.4g 2.67g
let y_in   = -i(v_tank_lo)/v(tank_lo)
let r_in   = 1/real(y_in)
let c_in   = imag(y_in)/(2*pi*frequency)
let rin_kohm = vecmin(r_in)*1e-3
let cin_ff   = vecmax(c_in)*1e15
echo "rin_kohm = $&rin_kohm"
echo "cin_ff = $&cin_ff"

* ---------------------------------------------------------------- running and off
tran 2p 30n
let vdd_v = v(vdd_lo_src)[0]
meas tran lo_max  max v(clk_lo)  from=25n to=30n
meas tran lo_min  min v(clk_lo)  from=25n to=30n
meas tran hi_max  max v(clk_hi)  from=25n to=30n
meas tran hi_min  min v(clk_hi)  from=25n to=30n
let i_lo_t  = -i(v_supply_lo)
let i_hi_t  = -i(v_supply_hi)
let i_off_t = -i(v_supply_off)
meas tran i_lo    avg i_lo_t   from=25n to=30n
meas tran i_hi    avg i_hi_t   from=25n to=30n
meas tran i_off   avg i_off_t  from=25n to=30n
let swing_lo_pct = 100*(lo_max - lo_min)/vdd_v
let swing_hi_pct = 100*(hi_max - hi_min)/vdd_v
let swing_pct    = (swing_lo_pct + swing_hi_pct - abs(swing_lo_pct - swing_hi_pct))/2
let ibuf_ma      = (i_lo + i_hi + abs(i_lo - i_hi))/2*1e3
let ioff_ua      = i_off*1e6
echo "swing_lo_pct = $&swing_lo_pct"
echo "swing_hi_pct = $&swing_hi_pct"
echo "swing_pct = $&swing_pct"
echo "ibuf_ma = $&ibuf_ma"
echo "ioff_ua = $&ioff_ua"

* ---------------------------------------------------------------- enable time
* The clock is full once it has fallen below 10% and then risen above 90%
* of vdd. The disabled output rests high.
let v_half = vdd_v*0.5
let v_low  = vdd_v*0.1
let v_high = vdd_v*0.9
meas tran t_edge when v(en_step)=v_half rise=1
meas tran t_low  when v(clk_step)=v_low  fall=1 td=t_edge
meas tran t_full when v(clk_step)=v_high rise=1 td=t_low
let clock_on_ns = (t_full - t_edge)*1e9
echo "clock_on_ns = $&clock_on_ns"
.endc
.end
