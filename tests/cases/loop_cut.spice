* Small amplifier netlist for the cut tests of tests/loop.test
.subckt amp in out_p vdd vss
m1 out in vss vss nch w=1u l=0.1u ; first stage
m2 out in vdd vdd pch w=2u l=0.1u
xr1 out fb vss rpoly w=0.5u l=10u
rf fb in 100k
r2 mid out_p 1k
r3 mid_cut vss 1k
m3 out2 in2 vss vss nch
+ w=1u l=0.1u
r4 in2 out 1k
r5 out2 out_p 1k
.ends amp
