* Laitune core_osc: drawn core with the lumped coil, low band at vtune 1.1 V
* ============================================================================
* core_osc.sp  settled tank amplitude of the drawn core
* ============================================================================
* The core is loaded by the two clock buffers and their prescaler inputs,
* as in the VCO. The varactor gates settle with a time constant near 70 ns,
* so the amplitude is taken over the last 20 ns of 300 ns.
.include ../ip/laitune_core.spice
.include ../ip/laitune_coil.spice
.include ../ip/laitune_buffer.spice

* ---------------------------------------------------------------- pin drive
r_supply vdd_src   vdd   1
r_en     en_src    en    200
r_band   band_src  band  200
r_tune   vtune_src vtune 10k
i_ref    vdd       iref  50u

v_supply vdd_src   0 {vdd}
v_en     en_src    0 pwl(0 0 1n 0 1.1n {vdd})
v_band   band_src  0 0
v_tune   vtune_src 0 1.1

* ---------------------------------------------------------------- core, coil and loads
x_core   tank_p tank_n vtune band en iref vdd 0 laitune_core
x_coil   tank_p tank_n coil_ct 0 laitune_coil
x_buf_p  tank_p clk_p en vdd 0 laitune_buffer
x_buf_n  tank_n clk_n en vdd 0 laitune_buffer
x_load_p clk_p 0 cap_cmim w=4.43u l=4.43u
x_load_n clk_n 0 cap_cmim w=4.43u l=4.43u

.control
save v(tank_p) v(tank_n)
tran 5p 300n 0 5p
let tank_diff = v(tank_p) - v(tank_n)
meas tran tank_max max tank_diff from=280n to=300n
meas tran tank_min min tank_diff from=280n to=300n
let amp = (tank_max - tank_min) / 2
echo "amp_v = $&amp"
.endc
.end
