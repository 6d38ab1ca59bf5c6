* ============================================================================
* laitune_varactor.spice  PMOS inversion-mode varactor bank
* ============================================================================
.subckt laitune_varactor tank_p tank_n vtune vss
xvar_p vtune gate_p vtune vtune sg13_lv_pmos w=400u l=0.5u ng=200 pre_layout=0
xvar_n vtune gate_n vtune vtune sg13_lv_pmos w=400u l=0.5u ng=200 pre_layout=0
xcc_p gate_p tank_p cap_cmim w=64u l=64u
xcc_n gate_n tank_n cap_cmim w=64u l=64u
xrb_p gate_p vss vss rppd w=0.5u l=10u
xrb_n gate_n vss vss rppd w=0.5u l=10u
xfix tank_p tank_n cap_cmim w=17.5u l=17.5u
.ends laitune_varactor
