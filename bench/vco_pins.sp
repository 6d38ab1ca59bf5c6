* ============================================================================
* vco_pins.sp  VCO with its pin drive and prescaler loads
* ============================================================================
* Each deck sets the sources vdd_src, en_src, band_src and vtune_src, and
* the parameter tune_sense_gain. The tank is the deck's: the coil in
* fixture.sp, a test source in the model bench.

* Pin drive
r_supply vdd_src   vdd_meter 1
v_meter  vdd_meter vdd       0
r_en     en_src    en        200
r_band   band_src  band      200
r_tune   vtune_drive vtune   10k
i_ref    vdd       iref      50u

* Tune drive
* A bench drive, not part of the IP. Behind the 10 kohm the source may
* sense the vtune pin through a 50 MHz low-pass and correct the pin with
* the gain tune_sense_gain. After a tune or supply step the pin then
* settles in about 20 ns instead of 10 kohm times the varactor's 4 to 5 pF
* (45 ns), and the varactor gates' own recovery (about 30 ns) is what is
* left. The DC current at the pin is small: in a scratch run at 0.1 V and
* tt, 0.17 uA left the pin, which then sat 1.7 mV above the source with the
* plain 10 kohm and 0.1 mV with the drive. Above the low-pass the drive is
* a plain source behind 10 kohm. Each deck sets tune_sense_gain: 0 gives
* the plain source, and the benches that read only settled frequencies
* use 10.
e_sense  tune_sense_raw 0 vtune 0 1
r_sense  tune_sense_raw tune_sense 1k
c_sense  tune_sense 0 3p
b_drive  vtune_drive 0 v='(1 + tune_sense_gain)*v(vtune_src) - tune_sense_gain*v(tune_sense)'

* VCO
x_vco  vdd 0 en band vtune iref tank_p tank_n clk_p clk_n laitune_vco

* Prescaler inputs, 30 fF each
x_load_p clk_p 0 cap_cmim w=4.43u l=4.43u
x_load_n clk_n 0 cap_cmim w=4.43u l=4.43u
