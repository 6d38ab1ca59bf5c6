* ============================================================================
* laitune_band_switch.spice  switched MIM pair for the band bit
* ============================================================================
.subckt laitune_band_switch tank_p tank_n band vdd vss

* Band decode
* A high band pin opens the switch. The first inverter drives the switch
* gate and the second drives the node bias.
xi1p  switch_gate band        vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 ; static pin, small inverter
xi1n  switch_gate band        vss vss sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
xi2p  node_bias   switch_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0 ; loaded by the bias resistors only
xi2n  node_bias   switch_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0

* Switched capacitors
xcm_p node_p tank_p cap_cmim w=22.5u l=22.5u                          ; 0.76 pF, a 0.33 pF step takes the low band below 2.36 GHz at ss
xcm_n node_n tank_n cap_cmim w=22.5u l=22.5u
xsw   node_p switch_gate node_n vss sg13_lv_nmos w=200u l=0.13u ng=100 pre_layout=0 ; 3.3 ohm on, Q above 30

* Node bias
* The nodes are held at vdd while the switch is open. This reverse-biases
* its junctions and keeps the capacitance left in the high band small.
xrb_p node_p node_bias vss rppd w=0.5u l=24u                      ; 12 kohm, keeps its tank loss above 10 kohm
xrb_n node_n node_bias vss rppd w=0.5u l=24u

.ends laitune_band_switch
