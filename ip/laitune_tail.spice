* ============================================================================
* laitune_tail.spice  enable-switched NMOS tail mirror, 1:50, filtered gate
* ============================================================================
.subckt laitune_tail iref en tail vdd vss

* ---------------------------------------------------------------- reference loop
* The loop runs whatever the state of EN, so the output only waits for its
* gate to charge.
xmd   ref    bias   vss    vss  sg13_lv_nmos w=40u    l=1u   ng=4 pre_layout=0 ; reference, 10 um fingers as in the output for 1:50
xmf   vdd    iref   bias   vss  sg13_lv_nmos w=640u   l=0.5u ng=64 pre_layout=0 ; follower, twice the width for the gate charge at the EN edge
xms   bias   bias   vss    vss  sg13_lv_nmos w=1080u  l=1u   ng=108 pre_layout=0 ; follower load, 1.35 mA at tt, sets how fast the follower charges the gate
xch1  iref   vss    cap_cmim w=30u l=30u                                        ; 2.7 pF in two units, dominant pole of the reference loop
xch2  iref   vss    cap_cmim w=30u l=30u                                        ; the tracking raises the loop gain: with one unit the closed-bypass margin reads 68 deg at tt

* ---------------------------------------------------------------- drain tracking
* The reference drain follows the tail node, so the 1:50 ratio holds while
* the output works at 80 to 300 mV, where its current still rises with
* V_DS. xmb and xmc run at the same current density, so their V_GS cancel.
xmc   iref   sense  ref    vss  sg13_lv_nmos w=10u    l=1u   ng=1 pre_layout=0 ; drain follower, carries iref
xmb   sense  sense  track  vss  sg13_lv_nmos w=1u     l=1u   ng=1 pre_layout=0 ; 1/10 of xmc at 1/10 of its current
xpb   sense  pbias  vdd    vdd  sg13_lv_pmos w=2u     l=1u   ng=1 pre_layout=0 ; feeds xmb about 5 uA
xpd   pbias  pbias  vdd    vdd  sg13_lv_pmos w=2u     l=1u   ng=1 pre_layout=0   ; diode of the xpb mirror, same size, carries xmi's current
xmi   pbias  bias   vss    vss  sg13_lv_nmos w=2u     l=1u   ng=1 pre_layout=0 ; 1/20 of the reference, saturated

* With EN low the core draws nothing and its tail rises to about 0.7 V.
* The sense then rests on xrt at 40 to 80 mV, a little below where the tail
* starts after EN. The bias then starts slightly high, and the output
* current needs no slow correction at the edge.
xst   track  en_on  tail   vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0 ; passes 5 uA with a few mV drop
xrt   track  vss    vss    rppd w=0.5u l=30u                                    ; 16 kohm, rests the sense at 40 to 80 mV with EN low

* ---------------------------------------------------------------- enable decode
xi1p  en_b   en     vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0 ; first inverter, light load on the 200 ohm pin
xi1n  en_b   en     vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0  ; half of xi1p, for the PMOS's lower mobility
xi2p  en_on  en_b   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the pass switch gate
xi2n  en_on  en_b   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0  ; half of xi2p, as in the first inverter

* ---------------------------------------------------------------- enable switches
* The EN-low switch sits on the bias side of the filter. With EN low the
* bypass is closed, so it empties the filter and the output gate too.
xson  bias   en_on  fast   vss  sg13_lv_nmos w=480u   l=0.13u ng=96 pre_layout=0 ; about 5 ohm, half of the series path that charges the gate within 5 ns at ss
xsoff fast   en_b   vss    vss  sg13_lv_nmos w=8u     l=0.13u ng=2 pre_layout=0  ; holds the filter at vss when EN is low, and is kept small because it would empty most of the gate in a 3 ns EN-low gap

* ---------------------------------------------------------------- bypass timer
* A level, not a pulse: the timing node is reset whenever EN is low, so a
* short EN-low gap still gives a full bypass at the next edge.
xtp   tcharge en_b  vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 pre_layout=0 ; no current with EN low
xrtm  tcharge tnode vss    rppd w=0.5u l=136u                                   ; 70 kohm, with 1 pF about 45 ns to the inverter threshold
xctm  tnode  vss    cap_cmim w=25.6u l=25.6u                                    ; 1.0 pF
xtr   tnode  en_b   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0 ; resets the timer within 1 ns of EN falling
xt1p  byp    tnode  vdd    vdd  sg13_lv_pmos w=1u     l=1u   ng=1 pre_layout=0  ; long, little crowbar current on the slow ramp
xt1n  byp    tnode  vss    vss  sg13_lv_nmos w=0.5u   l=1u   ng=1 pre_layout=0   ; half of xt1p, long for the same reason
* The main switch opens when the timer runs out. The trim switch holds the
* gate to the bias for another 20 ns, so the main switch's step decays
* through it and only the trim switch's own step is left. EN low closes
* both through the last gates, because the long timer inverters are too
* slow for a 3 ns gap at ss. The main switch also waits for bypn, so a
* bypass tied off at bypn holds both switches open.
xtap  main_b byp    mid    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; main_b = not(bypn and (byp or en_b))
xtcp  mid    en_b   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0  ; en_b input, in series with xtap and of its size
xtbp  main_b bypn   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0  ; bypn input, alone in the pull-up, same size
xtan  main_b byp    stack  vss  sg13_lv_nmos w=8u     l=0.13u ng=2 pre_layout=0  ; byp input of the pull-down, in series with xtbn, so as wide as the series PMOS
xtcn  main_b en_b   stack  vss  sg13_lv_nmos w=8u     l=0.13u ng=2 pre_layout=0  ; en_b input, beside xtan and of its size
xtbn  stack  bypn   vss    vss  sg13_lv_nmos w=8u     l=0.13u ng=2 pre_layout=0  ; bypn input, in series with xtan or xtcn, same size
xt5p  main_n main_b vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; drives the main NMOS
xt5n  main_n main_b vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0  ; half of xt5p

* ---------------------------------------------------------------- trim delay
xdp   dcharge byp   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 pre_layout=0  ; charges the trim delay once byp falls at the timer's end, off while byp is high
xrdm  dcharge dnode vss    rppd w=0.5u l=110u                                   ; 56 kohm, with 0.5 pF about 20 ns to the inverter threshold
xcdm  dnode  vss    cap_cmim w=18u l=18u                                        ; 0.5 pF
xdr   dnode  byp    vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0 ; reset with the timer
xdre  dnode  en_b   vss    vss  sg13_lv_nmos w=4u     l=0.13u ng=1 pre_layout=0 ; and at once with EN low
xd1p  trim   dnode  vdd    vdd  sg13_lv_pmos w=1u     l=1u   ng=1 pre_layout=0   ; long like xt1p, little crowbar current on the slow ramp
xd1n  trim   dnode  vss    vss  sg13_lv_nmos w=0.5u   l=1u   ng=1 pre_layout=0   ; half of xd1p, long for the same reason
xt2p  byp_b  trim   upper  vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0 ; byp_b = not(trim or en_b)
xt2q  upper  en_b   vdd    vdd  sg13_lv_pmos w=8u     l=0.13u ng=2 pre_layout=0  ; en_b input, in series with xt2p and of its size
xt2n  byp_b  trim   vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0  ; trim input of the pull-down, a quarter of the series PMOS
xt2m  byp_b  en_b   vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0  ; en_b input, beside xt2n and of its size
xt3p  bypn   byp_b  vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0 ; drives the trim NMOS
xt3n  bypn   byp_b  vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0  ; half of xt3p
xt4p  bypd   bypn   vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=1 pre_layout=0 ; drives the NMOS dummy after xbn is off
xt4n  bypd   bypn   vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1 pre_layout=0  ; half of xt4p

* ---------------------------------------------------------------- bypass
* Two transmission gates. The main one carries the charge at the EN edge
* and needs no dummies. The trim one is an eighth of it and releases last,
* with dummies on the gate side.
xbmn  fast   main_n gate   vss  sg13_lv_nmos w=480u   l=0.13u ng=96 pre_layout=0 ; about 5 ohm, in series with xson at the EN edge
xbmp  fast   main_b gate   vdd  sg13_lv_pmos w=240u   l=0.13u ng=48 pre_layout=0 ; half of xbmn, the usual PMOS share of a transmission gate
xbn   fast   bypn   gate   vss  sg13_lv_nmos w=60u    l=0.13u ng=12 pre_layout=0 ; trim switch
xbp   fast   byp_b  gate   vdd  sg13_lv_pmos w=30u    l=0.13u ng=6 pre_layout=0  ; half of xbn, the PMOS share as in the main gate
xbnd  gate   bypd   gate   vss  sg13_lv_nmos w=40u    l=0.13u ng=8 pre_layout=0  ; dummy, two thirds of xbn: release step within 0.18 mV at every corner, and less gate leakage than a larger one
xbpd  gate   bypn   gate   vdd  sg13_lv_pmos w=15u    l=0.13u ng=3 pre_layout=0  ; dummy, half of xbp

* ---------------------------------------------------------------- filter
* R times C squared at least 2e-15 ohm F^2, so the resistor's own noise at
* the output stays near 20 pA/rtHz at 1 MHz. The gate node is sized by the
* output's gate-drain capacitance, which must stay under 1% of it, and R
* then follows from R times C squared.
* The capacitors are NMOS with a short channel, because the channel
* resistance of each one adds its own noise at the gate. Their gate leakage
* leaves its offset across the resistor, so R is kept near its minimum.
xrf1  fast   filt1  vss    rppd w=0.5u l=120u                                   ; four 60 kohm units, 0.24 Mohm
xrf2  filt1  filt2  vss    rppd w=0.5u l=120u                                    ; as xrf1
xrf3  filt2  filt3  vss    rppd w=0.5u l=120u                                    ; as xrf1
xrf4  filt3  gate   vss    rppd w=0.5u l=120u                                    ; as xrf1
xcf1  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0 ; eight MOS capacitors, 12 pF each at 0.3 V
xcf2  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf3  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf4  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf5  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf6  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf7  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1
xcf8  vss    gate   vss    vss  sg13_lv_nmos w=700u   l=2u   ng=70 pre_layout=0  ; as xcf1

* ---------------------------------------------------------------- output
xmo   tail   gate   vss    vss  sg13_lv_nmos w=2000u  l=1u   ng=200 pre_layout=0 ; W/L 2000 puts 2.5 mA in moderate inversion for an 80 mV drop

.ends laitune_tail
