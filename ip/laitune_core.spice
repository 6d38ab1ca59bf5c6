* ============================================================================
* laitune_core.spice  VCO core, the drawn part
* ============================================================================
* The leaf cells are not included here: signoff and the Makefile supply them.
.subckt laitune_core tank_p tank_n vtune band en iref vdd vss
xgm   tank_p tank_n tail vdd vss   laitune_gm
xtail iref en tail vdd vss         laitune_tail
xvar  tank_p tank_n vtune vss      laitune_varactor
xband tank_p tank_n band vdd vss   laitune_band_switch
.ends laitune_core
