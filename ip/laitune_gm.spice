* ============================================================================
* laitune_gm.spice  complementary cross-coupled -Gm pairs
* ============================================================================
.subckt laitune_gm tank_p tank_n tail vdd vss

* NMOS pair
* L = 0.35 um sits at the bottom of the halo's Vth-versus-L curve (lowest
* V_GS at 1 mA, ss, -40 C). W = 210 um is the least that keeps the tail
* above 80 mV at ss, because the pairs carry most of the fixed tank
* capacitance and the band top at ff needs every femtofarad.
xmn_p tank_p tank_n tail vss sg13_lv_nmos w=210u l=0.35u ng=42 pre_layout=0 ; 5 um fingers
xmn_n tank_n tank_p tail vss sg13_lv_nmos w=210u l=0.35u ng=42 pre_layout=0 ; 5 um fingers

* PMOS pair
* Minimum L: unlike the NMOS, |V_GS| only grows with L at ss and -40 C.
* W = 380 um keeps gm_p close to gm_n at 1.0 to 1.25 mA a side.
xmp_p tank_p tank_n vdd vdd sg13_lv_pmos w=380u l=0.13u ng=76 pre_layout=0 ; 5 um fingers
xmp_n tank_n tank_p vdd vdd sg13_lv_pmos w=380u l=0.13u ng=76 pre_layout=0 ; 5 um fingers

.ends laitune_gm
