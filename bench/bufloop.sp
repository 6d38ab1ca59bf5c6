* Laitune bufloop: loop gain of the buffer self-bias loop by double injection
* ============================================================================
* bufloop.sp  phase margin of the buffer self-bias loop
* ============================================================================
* Run by bench/loop.tcl, which adds the corner, the buffer and two cut
* copies of it after this title:
*   laitune_buffer_cut_first  the feedback resistor's end (xrf) leaves the
*                             first-stage output for first_cut
*   laitune_buffer_cut_gate   the first-stage gates (xp1, xn1) leave the
*                             gate net for gate_cut
* Each copy brings out the unmoved net and the cut net after its own ports.
* In both cuts the moved side is the loop's load. The voltage source sits
* in series with the load side at its positive end, the current source
* feeds the driver side, and the two AC runs drive one of them each.

* ---------------------------------------------------------------- supply and pins
* The supply is ideal. A supply resistance closes a second loop through
* the rail, which neither cut breaks: with 1 ohm the margin reads 4 deg
* higher at tt (design notes, section 25). Each copy has its own EN and
* input resistors from ideal sources, so the two copies do not couple.
v_supply  vdd      0  {vdd}
v_en      en_src   0  {vdd}
v_tank    tank_src 0  0.7
* The input reaches the gate through xcc, open at DC, so its level does not
* matter. 100 ohm stands for the tank, whose coil is a few ohms at the
* loop's crossing, so the gate sees xcc to AC ground as in the VCO.

* ---------------------------------------------------------------- cut at the first-stage output
r_en_first      en_src    en_first    200
r_tank_first    tank_src  tank_first  100
x_first tank_first clk_first en_first vdd 0 first_drv first_ld laitune_buffer_cut_first
x_load_first clk_first 0 cap_cmim w=4.43u l=4.43u
c_wire_first clk_first 0 10f
v_inj_first first_ld  first_drv dc 0 ac 1
i_inj_first 0         first_drv dc 0 ac 0

* ---------------------------------------------------------------- cut at the first-stage gate
r_en_gate       en_src    en_gate     200
r_tank_gate     tank_src  tank_gate   100
x_gate tank_gate clk_gate en_gate vdd 0 gate_drv gate_ld laitune_buffer_cut_gate
x_load_gate clk_gate 0 cap_cmim w=4.43u l=4.43u
c_wire_gate clk_gate 0 10f
v_inj_gate gate_ld  gate_drv dc 0 ac 1
i_inj_gate 0        gate_drv dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 1e5 1e11
* current injection
alter @v_inj_first[acmag]=0
alter @v_inj_gate[acmag]=0
alter @i_inj_first[acmag]=1
alter @i_inj_gate[acmag]=1
ac dec 40 1e5 1e11

let first_drv_re = real(ac1.v(first_drv))
let first_drv_im = imag(ac1.v(first_drv))
let first_ld_re  = real(ac1.v(first_ld))
let first_ld_im  = imag(ac1.v(first_ld))
let first_i_re   = real(ac2.i(v_inj_first))
let first_i_im   = imag(ac2.i(v_inj_first))
let gate_drv_re  = real(ac1.v(gate_drv))
let gate_drv_im  = imag(ac1.v(gate_drv))
let gate_ld_re   = real(ac1.v(gate_ld))
let gate_ld_im   = imag(ac1.v(gate_ld))
let gate_i_re    = real(ac2.i(v_inj_gate))
let gate_i_im    = imag(ac2.i(v_inj_gate))
wrdata injection.dat first_drv_re first_drv_im first_ld_re first_ld_im first_i_re first_i_im gate_drv_re gate_drv_im gate_ld_re gate_ld_im gate_i_re gate_i_im
.endc
.end
