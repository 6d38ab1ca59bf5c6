* a small core: pairs, tail, varactors with coupling and bias, band switch
.subckt core tank_p tank_n vtune band en iref vdd vss
X0 tank_p tank_n vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 vdd tank_p tank_n vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 tank_p tank_n tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X3 tail tank_p tank_n vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X4 tail xtail_gate vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 vtune xvar_gate_p vtune vtune sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.18u pre_layout=0
X6 vtune xvar_gate_n vtune vtune sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.18u pre_layout=0
X7 xvar_gate_p tank_p cap_cmim l=28.5u w=28.5u
X8 xvar_gate_n tank_n cap_cmim l=28.5u w=28.5u
X9 xvar_gate_p vss vss rppd l=8.5u w=1u
X10 xvar_gate_n vss vss rppd l=8.5u w=1u
X11 xband_node_p tank_p cap_cmim l=22.5u w=22.5u
X12 xband_node_n tank_n cap_cmim l=22.5u w=22.5u
X13 xband_node_p band xband_node_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X14 xband_node_p vss vss rppd l=24u w=0.5u
X15 xband_node_n vss vss rppd l=24u w=0.5u
X16 xtail_gate en iref vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
C0 tank_p vss 2f
C1 vtune vss 1f
.ends core
