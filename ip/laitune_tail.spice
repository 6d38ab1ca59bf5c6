* ============================================================================
* laitune_tail.spice  enable-switched NMOS tail mirror, 1:50
* ============================================================================
.subckt laitune_tail iref en tail vdd vss

* ---------------------------------------------------------------- reference loop
* The loop runs whatever the state of EN, so the output only waits for its
* gate to charge.
xmd   ref    bias   vss    vss  sg13_lv_nmos w=40u    l=1u   ng=4 pre_layout=0 ; reference, 10 um fingers as in the output for 1:50
xmf   vdd    iref   bias   vss  sg13_lv_nmos w=80u    l=0.5u ng=8 pre_layout=0 ; follower that supplies the output gate charge at the EN edge
xms   bias   bias   vss    vss  sg13_lv_nmos w=80u    l=1u   ng=8 pre_layout=0 ; follower load, 100 uA at tt
xch1  iref   vss    cap_cmim w=30u l=30u                                        ; 2.7 pF in two units, dominant pole of the reference loop
xch2  iref   vss    cap_cmim w=30u l=30u                                        ; the tracking raises the loop gain, so 1.35 pF left 53 deg at tt

* ---------------------------------------------------------------- drain tracking
* The reference drain follows the tail node, so the 1:50 ratio holds while
* the output works at 80 to 300 mV, where its current still rises with
* V_DS. xmb and xmc run at the same current density, so their V_GS cancel.
xmc   iref   sense  ref    vss  sg13_lv_nmos w=10u    l=1u   ng=1 pre_layout=0 ; drain follower, carries iref
xmb   sense  sense  track  vss  sg13_lv_nmos w=1u     l=1u   ng=1 pre_layout=0 ; 1/10 of xmc at 1/10 of its current
xpb   sense  pbias  vdd    vdd  sg13_lv_pmos w=2u     l=1u   ng=1 pre_layout=0 ; feeds xmb about 5 uA
xpd   pbias  pbias  vdd    vdd  sg13_lv_pmos w=2u     l=1u   ng=1 pre_layout=0
xmi   pbias  bias   vss    vss  sg13_lv_nmos w=2u     l=1u   ng=1 pre_layout=0 ; 1/20 of the reference, saturated

* With EN low the core draws nothing and its tail rises to about 0.7 V.
* The sense then rests on xrt at 40 to 80 mV, a little below where the tail
* starts after EN. The bias then starts slightly high, and the output
* current needs no slow correction at the edge.
xst   track  en_on  tail   vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0 ; passes 5 uA with a few mV drop
xrt   track  vss    vss    rppd w=0.5u l=30u                                    ; 16 kohm, rests the sense at 40 to 80 mV with EN low

* ---------------------------------------------------------------- enable decode
xi1p  en_b   en     vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0 ; first inverter, light load on the 200 ohm pin
xi1n  en_b   en     vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0
xi2p  en_on  en_b   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the pass switch gate
xi2n  en_on  en_b   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0

* ---------------------------------------------------------------- gate switches
xson  bias   en_on  gate   vss  sg13_lv_nmos w=60u    l=0.13u ng=12 pre_layout=0 ; wide so the large output gate charges within 5 ns at ss
xsoff gate   en_b   vss    vss  sg13_lv_nmos w=10u    l=0.13u ng=2 pre_layout=0 ; holds the gate at vss when EN is low

* ---------------------------------------------------------------- output
xmo   tail   gate   vss    vss  sg13_lv_nmos w=2000u  l=1u   ng=200 pre_layout=0 ; W/L 2000 puts 2.5 mA in moderate inversion for an 80 mV drop

.ends laitune_tail
