* ============================================================================
* fixture.sp  VCO with coil, prescaler loads and pin drive
* ============================================================================
* Each deck sets the sources vdd_src, en_src, band_src and vtune_src, and
* the parameter tune_sense_gain.
.include ../ip/laitune_core.spice
.include ../ip/laitune_vco.spice
.include ../ip/laitune_coil.spice
.include vco_pins.sp

* Coil, centre tap open
x_coil tank_p tank_n coil_ct 0 laitune_coil
