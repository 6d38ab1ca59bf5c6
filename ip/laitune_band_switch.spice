* placeholder
.subckt laitune_band_switch tank_p tank_n band vdd vss
c1 tank_p tank_n 1p
.ends laitune_band_switch
