* ============================================================================
* laitune_tail.spice  enable-switched NMOS tail mirror, 1:52
* ============================================================================
.subckt laitune_tail iref en tail vdd vss

* ---------------------------------------------------------------- reference loop
* The loop runs whatever the state of EN, so the output only waits for its
* gate to charge. The mirror ratio is 1:52 rather than 1:50 because the
* reference device sits at 0.15 to 0.35 V while the output must hold 2.0 mA
* at 80 mV at ss.
xmc   iref  iref  ref   vss  sg13_lv_nmos w=20u    l=0.5u ng=2 pre_layout=0 ; level shift, holds the reference drain close to its gate voltage
xmd   ref   bias  vss   vss  sg13_lv_nmos w=38.4u  l=1u   ng=4 pre_layout=0 ; reference, 9.6 um fingers against 10 um in the output for 1:52
xmf   vdd   iref  bias  vss  sg13_lv_nmos w=80u    l=0.5u ng=8 pre_layout=0 ; follower that supplies the output gate charge at the EN edge
xms   bias  bias  vss   vss  sg13_lv_nmos w=80u    l=1u   ng=8 pre_layout=0 ; follower load, 100 uA
xch   iref  vss   cap_cmim w=30u l=30u                           ; 1.35 pF, dominant pole of the reference loop

* ---------------------------------------------------------------- enable decode
xi1p  en_b  en    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0 ; first inverter, light load on the 200 ohm pin
xi1n  en_b  en    vss   vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0
xi2p  en_on en_b  vdd   vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the pass switch gate
xi2n  en_on en_b  vss   vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0

* ---------------------------------------------------------------- gate switches
xson  bias  en_on gate  vss  sg13_lv_nmos w=40u    l=0.13u ng=8 pre_layout=0 ; wide so the large output gate charges within 5 ns at ss
xsoff gate  en_b  vss   vss  sg13_lv_nmos w=10u    l=0.13u ng=2 pre_layout=0 ; holds the gate at vss when EN is low

* ---------------------------------------------------------------- output
xmo   tail  gate  vss   vss  sg13_lv_nmos w=2000u  l=1u   ng=200 pre_layout=0 ; W/L 2000 puts 2.5 mA in moderate inversion for an 80 mV drop

.ends laitune_tail
