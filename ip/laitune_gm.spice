* ============================================================================
* laitune_gm.spice  complementary cross-coupled -Gm pairs
* ============================================================================
.subckt laitune_gm tank_p tank_n tail vdd vss

* NMOS pair
* L = 0.35 um sits at the bottom of the halo's Vth-versus-L curve (lowest
* V_GS at 1 mA, ss, -40 C). W only sets the fixed tank capacitance here,
* because the pairs run near weak inversion. The drawn core adds the
* fringe that pre_layout=0 leaves out, so W came down from 210 um to bring
* the band top at ff back above 2.52 GHz.
xmn_p tank_p tank_n tail vss sg13_lv_nmos w=190u l=0.35u ng=38 pre_layout=0 ; 5 um fingers
xmn_n tank_n tank_p tail vss sg13_lv_nmos w=190u l=0.35u ng=38 pre_layout=0 ; 5 um fingers

* PMOS pair
* Minimum L: unlike the NMOS, |V_GS| only grows with L at ss and -40 C.
* W = 340 um keeps gm_p close to gm_n at 1.0 to 1.25 mA a side.
xmp_p tank_p tank_n vdd vdd sg13_lv_pmos w=340u l=0.13u ng=68 pre_layout=0 ; 5 um fingers
xmp_n tank_n tank_p vdd vdd sg13_lv_pmos w=340u l=0.13u ng=68 pre_layout=0 ; 5 um fingers

.ends laitune_gm
