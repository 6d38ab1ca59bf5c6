* two fingers of one device, the second with source and drain swapped
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.35u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
C0 a vss 1.5f
C1 g
+ vss 2f
.ends pair
