* Laitune tune_lo: vtune 0.1 to 1.1 V, low band (band low, switch on)
.param band_sel = 0
.include tune_body.sp
.end
