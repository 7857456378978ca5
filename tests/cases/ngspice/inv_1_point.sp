* inv_1, one point a run (alter Cl, tran 10p 1n, meas, destroy all): the resident-size deck
{models}
{inv_1}
Vdd vpwr 0 1.8
Vss vgnd 0 0
Va a 0 pwl(0 0 100p 0 150p 1.8)
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
Cl y 0 5f
.meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
