* one working device and two dummy fingers with every terminal on vss
.subckt dummies d g vss
X0 d g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X1 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
.ends dummies
