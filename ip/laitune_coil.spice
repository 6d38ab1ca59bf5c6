* ============================================================================
* laitune_coil.spice  lumped centre-tapped 2 nH coil
* ============================================================================
.subckt laitune_coil tank_p tank_n ct vss
l_p  tank_p mid_p 1n                                         ; half of the specification's 2 nH
r_p  mid_p  ct    1.533                                      ; Q of 10 at 2.44 GHz: 2 pi 2.44 GHz 2 nH / 10 = 3.066 ohm, half a side
l_n  tank_n mid_n 1n                                         ; as l_p
r_n  mid_n  ct    1.533                                      ; as r_p
c_p  tank_p vss   100f                                       ; the specification's 100 fF per side
c_n  tank_n vss   100f                                       ; as c_p
.ends laitune_coil
