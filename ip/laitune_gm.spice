* ============================================================================
* laitune_gm.spice  complementary cross-coupled -Gm pairs
* ============================================================================
.subckt laitune_gm tank_p tank_n tail vdd vss

* NMOS pair
* L = 0.35 um sits at the bottom of the halo's Vth-versus-L curve (lowest
* V_GS at 1 mA, ss, -40 C). W = 250 um keeps the tail above 80 mV at ss.
xmn_p tank_p tank_n tail vss sg13_lv_nmos w=250u l=0.35u ng=50   ; 5 um fingers
xmn_n tank_n tank_p tail vss sg13_lv_nmos w=250u l=0.35u ng=50   ; 5 um fingers

* PMOS pair
* Minimum L: unlike the NMOS, |V_GS| only grows with L at ss and -40 C.
* W = 450 um gives gm_p close to gm_n at 1.0 to 1.25 mA a side.
xmp_p tank_p tank_n vdd vdd sg13_lv_pmos w=450u l=0.13u ng=90    ; 5 um fingers
xmp_n tank_n tank_p vdd vdd sg13_lv_pmos w=450u l=0.13u ng=90    ; 5 um fingers

.ends laitune_gm
