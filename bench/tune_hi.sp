* Laitune tune_hi: vtune 0.1 to 1.1 V, high band (band high, switch open)
.param band_sel = 1
.include tune_body.sp
.end
