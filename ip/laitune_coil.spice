* ============================================================================
* laitune_coil.spice  lumped centre-tapped 2 nH coil
* ============================================================================
.subckt laitune_coil tank_p tank_n ct vss
l_p  tank_p mid_p 1n
r_p  mid_p  ct    1.533
l_n  tank_n mid_n 1n
r_n  mid_n  ct    1.533
c_p  tank_p vss   100f
c_n  tank_n vss   100f
.ends laitune_coil
