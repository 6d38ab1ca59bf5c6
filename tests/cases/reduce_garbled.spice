* a device line cut short and a parameter without a value
.subckt broken a g vss
X0 a g a vss sg13_lv_nmos ad=0.95p pd 5.38u w=5u l=0.35u
.ends broken
