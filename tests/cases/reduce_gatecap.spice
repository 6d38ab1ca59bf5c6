* fingers as Magic writes them: a pair finger swapped, varactor fingers with as=0 and a lumped one
.subckt fingers a b g vt vg vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.35u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X3 vt vg vt vt sg13_lv_pmos ad=0.38p pd=2.38u as=0.76881n ps=7.6016m w=2u l=0.18u pre_layout=0
X4 vt vg vt vt sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.18u pre_layout=0
X5 vt vg vt vt sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.18u pre_layout=0
X6 a b vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 vdd b a vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
C0 a vss 1.5f
.ends fingers
