* ============================================================================
* laitune_buffer.spice  self-biased inverter clock buffer
* ============================================================================
.subckt laitune_buffer in out en vdd vss

* ---------------------------------------------------------------- input coupling
xcc   in     gate   cap_cmim w=8u l=8u                      ; 98 fF, about 6x the gate node, passes 0.16 V of a 0.2 V tank swing at ss

* ---------------------------------------------------------------- self-bias
* The 100 kohm feedback resistor is split into three segments. The kit model
* lumps the body capacitance at the two ends of each device, and short end
* segments keep most of it off the first-stage output.
xtn   gate   en     fb_g   vss  sg13_lv_nmos w=0.5u l=0.13u pre_layout=0 ; in series with 100 kohm, so its resistance hardly matters
xtp   gate   en_b   fb_g   vdd  sg13_lv_pmos w=1u   l=0.13u pre_layout=0 ; with the NMOS, conducts at mid-supply at every corner
xrg   fb_g   fb_m1  vss    rppd w=0.5u l=38u                ; 20 kohm end segment
xrm   fb_m1  fb_m2  vss    rppd w=0.5u l=116u               ; 60 kohm, puts the bias loop crossing at 59 to 112 MHz
xrf   fb_m2  first  vss    rppd w=0.5u l=38u                ; 20 kohm end segment

* ---------------------------------------------------------------- enable
* EN low opens the feedback path and holds the gate at vss, so the stage
* outputs rest at the rails and no current flows through the resistor.
xen   en_b   en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u pre_layout=0 ; drives two small gates only
xep   en_b   en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u pre_layout=0 ; balanced with the NMOS
xcg   gate   en_b   vss    vss  sg13_lv_nmos w=0.5u l=0.13u pre_layout=0 ; only holds the gate, small drain load

* ---------------------------------------------------------------- gain chain
* Fingers are 3 to 6 um wide. With 1 um fingers the chain gave less than 60%
* swing at ss and -40 C, where the self-biased trip point is close to weak
* inversion.
xp1   first  gate   vdd    vdd  sg13_lv_pmos w=8u  l=0.13u ng=2 pre_layout=0 ; about 2x the NMOS for a trip point near mid-supply
xn1   first  gate   vss    vss  sg13_lv_nmos w=4u  l=0.13u ng=1 pre_layout=0 ; gain of about 3 at 2.67 GHz into the second stage at tt
xp2   second first  vdd    vdd  sg13_lv_pmos w=6u  l=0.13u ng=2 pre_layout=0 ; same ratio as the first stage, so its trip point matches
xn2   second first  vss    vss  sg13_lv_nmos w=3u  l=0.13u ng=1 pre_layout=0 ; light load on the first stage
xp3   out    second vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=2 pre_layout=0 ; same ratio again
xn3   out    second vss    vss  sg13_lv_nmos w=6u  l=0.13u ng=1 pre_layout=0 ; drives the 30 fF prescaler input and 10 fF of route

.ends laitune_buffer
