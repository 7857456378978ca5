* a21oi_1, A1 rising to Y falling (A2=1, B1=0), 5 fF: one delay to hold the model include set to the section's .lib line
{models}
{a21oi_1}
Vdd vpwr 0 1.8
Vss vgnd 0 0
Va1 a1 0 pwl(0 0 100p 0 200p 1.8)
Va2 a2 0 1.8
Vb1 b1 0 0
X1 a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_1
Cl y 0 5f
.meas tran cell_fall trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
