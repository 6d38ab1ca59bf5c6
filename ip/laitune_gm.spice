* ============================================================================
* laitune_gm.spice  complementary cross-coupled -Gm pairs
* ============================================================================
.subckt laitune_gm tank_p tank_n tail vdd vss

* NMOS pair
* L = 0.35 um sits at the bottom of the halo's Vth-versus-L curve (lowest
* V_GS at 1 mA, ss, -40 C). W only sets the fixed tank capacitance here,
* because the pairs run near weak inversion. The extraction carries the
* fringe of every finger (about 0.4 fF per um of W), which took the band
* top at ff below 2.52 GHz at 190 um, so W came down to 130 um.
xmn_p tank_p tank_n tail vss sg13_lv_nmos w=130u l=0.35u ng=26 pre_layout=0 ; 5 um fingers
xmn_n tank_n tank_p tail vss sg13_lv_nmos w=130u l=0.35u ng=26 pre_layout=0 ; 5 um fingers

* PMOS pair
* Minimum L: unlike the NMOS, |V_GS| only grows with L at ss and -40 C.
* W = 240 um keeps gm_p close to gm_n at 1.0 to 1.25 mA a side, in about
* the same ratio to the NMOS as before.
xmp_p tank_p tank_n vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 pre_layout=0 ; 5 um fingers
xmp_n tank_n tank_p vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 pre_layout=0 ; 5 um fingers

.ends laitune_gm
