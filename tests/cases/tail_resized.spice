* ============================================================================
* laitune_tail.spice  tail resized for the layout test
* ============================================================================
.subckt laitune_tail iref en tail vdd vss

* ---------------------------------------------------------------- reference loop
* The loop runs whatever the state of EN, so the output only waits for its
* gate to charge.
xmd   ref    bias   vss    vss  sg13_lv_nmos w=40u    l=1u   ng=4 pre_layout=0 ; reference, 10 um fingers as in the output for 1:50
xmf   vdd    iref   bias   vss  sg13_lv_nmos w=320u   l=0.5u ng=32 pre_layout=0 ; follower that supplies the gate and filter charge at the EN edge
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

* ---------------------------------------------------------------- enable switches
* The EN-low switch sits on the bias side of the filter. With EN low the
* bypass is closed, so it empties the filter and the output gate too.
xson  bias   en_on  fast   vss  sg13_lv_nmos w=480u   l=0.13u ng=96 pre_layout=0 ; carries the gate and filter charge within 5 ns at ss
xsoff fast   en_b   vss    vss  sg13_lv_nmos w=20u    l=0.13u ng=4 pre_layout=0  ; holds the filter at vss when EN is low

* ---------------------------------------------------------------- bypass timer
* A level, not a pulse: the timing node is reset whenever EN is low, so a
* short EN-low gap still gives a full bypass at the next edge.
xtp   tcharge en_b  vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 pre_layout=0 ; no current with EN low
xrtm  tcharge tnode vss    rppd w=0.5u l=160u                                   ; 82 kohm, with 1 pF about 60 ns to the inverter threshold
xctm  tnode  vss    cap_cmim w=25.6u l=25.6u                                    ; 1.0 pF
xtr   tnode  en_b   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0 ; resets the timer within 1 ns of EN falling
xt1p  byp    tnode  vdd    vdd  sg13_lv_pmos w=1u     l=1u   ng=1 pre_layout=0  ; long, little crowbar current on the slow ramp
xt1n  byp    tnode  vss    vss  sg13_lv_nmos w=0.5u   l=1u   ng=1 pre_layout=0
xt2p  byp_b  byp    vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0
xt2n  byp_b  byp    vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0
xt3p  bypn   byp_b  vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the bypass NMOS
xt3n  bypn   byp_b  vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0
xt4p  bypd   bypn   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the NMOS dummy
xt4n  bypd   bypn   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0

* ---------------------------------------------------------------- bypass
* A transmission gate with half-size dummies on the gate side, so that
* its release leaves little charge on the filter.
xbn   fast   bypn   gate   vss  sg13_lv_nmos w=480u   l=0.13u ng=96 pre_layout=0 ; in series with xson at the EN edge
xbp   fast   byp_b  gate   vdd  sg13_lv_pmos w=240u   l=0.13u ng=48 pre_layout=0
xbnd  gate   bypd   gate   vss  sg13_lv_nmos w=240u   l=0.13u ng=48 pre_layout=0 ; dummy, half of xbn
xbpd  gate   bypn   gate   vdd  sg13_lv_pmos w=120u   l=0.13u ng=24 pre_layout=0  ; dummy, half of xbp

* ---------------------------------------------------------------- filter
* R times C squared at least 2e-15 ohm F^2, so the resistor's own noise at
* the output stays near 20 pA/rtHz at 1 MHz. The capacitor goes to vss.
xrf1  fast   filt1  vss    rppd w=0.5u l=270u                                    ; ten 50 kohm units, 0.5 Mohm
xrf2  filt1  filt2  vss    rppd w=0.5u l=270u
xrf3  filt2  filt3  vss    rppd w=0.5u l=270u
xrf4  filt3  filt4  vss    rppd w=0.5u l=270u
xrf5  filt4  filt5  vss    rppd w=0.5u l=270u
xrf6  filt5  filt6  vss    rppd w=0.5u l=270u
xrf7  filt6  filt7  vss    rppd w=0.5u l=270u
xrf8  filt7  filt8  vss    rppd w=0.5u l=270u
xrf9  filt8  filt9  vss    rppd w=0.5u l=270u
xrf10 filt9  gate   vss    rppd w=0.5u l=270u
xcf1  vss    gate   vss    vss  sg13_lv_nmos w=200u   l=10u  ng=20 pre_layout=0 ; four MOS capacitors, about 60 pF with the output gate 71 pF
xcf2  vss    gate   vss    vss  sg13_lv_nmos w=200u   l=10u  ng=20 pre_layout=0
xcf3  vss    gate   vss    vss  sg13_lv_nmos w=200u   l=10u  ng=20 pre_layout=0
xcf4  vss    gate   vss    vss  sg13_lv_nmos w=200u   l=10u  ng=20 pre_layout=0

* ---------------------------------------------------------------- output
xmo   tail   gate   vss    vss  sg13_lv_nmos w=2000u  l=1u   ng=200 pre_layout=0 ; W/L 2000 puts 2.5 mA in moderate inversion for an 80 mV drop

.ends laitune_tail
