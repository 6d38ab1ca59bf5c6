* ============================================================================
* laitune_band_switch.spice  switched MIM pair for the band bit
* ============================================================================
.subckt laitune_band_switch tank_p tank_n band vdd vss

* Band decode
* A high band pin opens the switch. The first inverter drives the switch
* gate and the second drives the node bias divider.
xi1p  switch_gate band        vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 ; static pin, small inverter
xi1n  switch_gate band        vss vss sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0 ; half of xi1p
xi2p  bias_drive  switch_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0 ; divider load only
xi2n  bias_drive  switch_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0 ; half of xi2p

* Switched capacitors
xcm_p node_p tank_p cap_cmim w=22.5u l=22.5u                          ; 0.76 pF, a 0.33 pF step takes the low band below 2.36 GHz at ss
xcm_n node_n tank_n cap_cmim w=22.5u l=22.5u                 ; as xcm_p
xsw   node_p switch_gate node_n vss sg13_lv_nmos w=200u l=0.13u ng=100 pre_layout=0 ; 3.3 ohm on, Q above 30

* Node bias
* The open nodes sit at 0.55 vdd, not at vdd. They carry most of the tank
* swing while the switch gate is at 0 V, so a node at vdd would put about
* 1.7 V across the drain side of the oxide in the high band. The divider
* draws current only in the high band.
xrd_t bias_drive node_bias vss rppd w=0.5u l=77u                      ; 40 kohm, with xrd_b sets 0.555 vdd
xrd_b node_bias  vss       vss rppd w=0.5u l=96u                      ; 50 kohm, 13 uA from 1.2 V
xrb_p node_p node_bias vss rppd w=0.5u l=24u                          ; 12 kohm, keeps its tank loss above 10 kohm
xrb_n node_n node_bias vss rppd w=0.5u l=24u                 ; as xrb_p

.ends laitune_band_switch
