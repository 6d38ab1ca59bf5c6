* ============================================================================
* laitune_varactor.spice  PMOS inversion-mode varactor bank
* ============================================================================
.subckt laitune_varactor tank_p tank_n vtune vss

* Coupling capacitors
* Cc is four to five times the varactor's top capacitance so that the gate
* carries most of the tank swing, which widens the large-signal C-V. The bottom
* plates face the tank to keep their substrate capacitance off the gates.
* Eight 28.5 um units per side, because the kit's MIM generator draws at
* most 30 um on a side. The layout repeats the same unit, so the schematic
* repeats it as separate instances too.
xcc_p1 gate_p tank_p cap_cmim w=28.5u l=28.5u  ; 1.22 pF unit, 9.78 pF per side in all
xcc_p2 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p3 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p4 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p5 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p6 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p7 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_p8 gate_p tank_p cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n1 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n2 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n3 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n4 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n5 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n6 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n7 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1
xcc_n8 gate_n tank_n cap_cmim w=28.5u l=28.5u                ; as xcc_p1

* Varactor segments
* Short and long segments share one gate. The halo raises |Vth| by about
* 50 mV at L = 0.18 um, which spreads the turn-on, while the long segment
* keeps a high C ratio.
xvs_p vtune gate_p vtune vtune sg13_lv_pmos w=960u l=0.18u ng=480 pre_layout=0   ; 2 um fingers in five rows of 96, most of the swing
xvl_p vtune gate_p vtune vtune sg13_lv_pmos w=124u l=0.75u ng=62  pre_layout=0   ; low-Vth segment
xvs_n vtune gate_n vtune vtune sg13_lv_pmos w=960u l=0.18u ng=480 pre_layout=0 ; as xvs_p
xvl_n vtune gate_n vtune vtune sg13_lv_pmos w=124u l=0.75u ng=62  pre_layout=0 ; as xvl_p

* Gate bias
* R_b is set by noise and settling. Its thermal noise reaches the varactor
* as a tuning voltage, so the phase-noise term grows with R_b, and the gates
* recover from every common-mode step with R_b (Cc + Cv). Only the tank
* loss grows as R_b falls, which costs about 2% of amplitude at 1.1 kohm.
xrb_p gate_p vss vss rppd w=1u l=4u            ; 1.1 kohm, tau near 12 ns with Cc
xrb_n gate_n vss vss rppd w=1u l=4u                          ; as xrb_p

.ends laitune_varactor
