* ============================================================================
* laitune_tail.spice  switched NMOS tail mirror, 1:50
* ============================================================================
.subckt laitune_tail iref en tail vdd vss

* Reference loop
xmc   iref  iref  ref   vss  sg13_lv_nmos w=20u   l=0.5u ng=2
xmd   ref   bias  vss   vss  sg13_lv_nmos w=40u   l=1u   ng=4
xmf   vdd   iref  bias  vss  sg13_lv_nmos w=40u   l=0.5u ng=4
xms   bias  bias  vss   vss  sg13_lv_nmos w=80u   l=1u   ng=8
xch   iref  vss   cap_cmim w=30u l=30u

* Enable decode
xi1p  en_b  en    vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xi1n  en_b  en    vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xi2p  en_on en_b  vdd   vdd  sg13_lv_pmos w=8u    l=0.13u ng=2
xi2n  en_on en_b  vss   vss  sg13_lv_nmos w=4u    l=0.13u ng=1

* Gate switches
xson  bias  en_on gate  vss  sg13_lv_nmos w=20u   l=0.13u ng=4
xsoff gate  en_b  vss   vss  sg13_lv_nmos w=10u   l=0.13u ng=2

* Output
xmo   tail  gate  vss   vss  sg13_lv_nmos w=2000u l=1u   ng=200

.ends laitune_tail
