* ============================================================================
* fixture.sp  VCO with coil, prescaler loads and pin drive
* ============================================================================
* Each deck sets the sources vdd_src, en_src, band_src and vtune_src.
.include ../ip/laitune_core.spice
.include ../ip/laitune_vco.spice
.include ../ip/laitune_coil.spice

* Pin drive
r_supply vdd_src   vdd_meter 1
v_meter  vdd_meter vdd       0
r_en     en_src    en        200
r_band   band_src  band      200
r_tune   vtune_src vtune     10k
i_ref    vdd       iref      50u

* VCO and coil, centre tap open
x_vco  vdd 0 en band vtune iref tank_p tank_n clk_p clk_n laitune_vco
x_coil tank_p tank_n coil_ct 0 laitune_coil

* Prescaler inputs, 30 fF each
x_load_p clk_p 0 cap_cmim w=4.43u l=4.43u
x_load_n clk_n 0 cap_cmim w=4.43u l=4.43u
