* Laitune idle: supply current with EN low
* ============================================================================
* idle.sp  supply current of the whole VCO with EN low
* ============================================================================
.param tune_sense_gain = 0
.include fixture.sp

v_supply vdd_src   0 {vdd}
v_en     en_src    0 0
v_band   band_src  0 0
v_tune   vtune_src 0 0.6

* ---------------------------------------------------------------- transient
* Taken from a transient, because a failed operating point would silently
* turn into a transient one and could leave the EN decode undecided. Two
* windows must agree within 1%, so the reference loop has settled.
.option method=gear reltol=1e-4
.control
tran 1n 2u
let i_supply = abs(i(v_meter))
meas tran i_early avg i_supply from=1.6u to=1.8u
meas tran i_late  avg i_supply from=1.8u to=2u
let spread = abs(i_late - i_early)/i_late
if spread < 0.01
  let idle_ua = i_late*1e6
  echo "idle_ua = $&idle_ua"
else
  echo "idle: not settled, the supply current moves by more than 1% between windows"
end
.endc
.end
