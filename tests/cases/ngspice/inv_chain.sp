* inv_1 x4 chain, a pulse train at its input: a long deck for the pool tests (tran 5p 20n, about 0.5 s)
{models}
{inv_1}
Vdd vpwr 0 1.8
Vss vgnd 0 0
Va n0 0 pulse(0 1.8 100p 50p 50p 1n 2n)
X1 n0 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
X2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__inv_1
X3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__inv_1
X4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__inv_1
Cl n4 0 {load_ff}f
.meas tran cell_rise trig v(n0) val=0.9 rise=1 targ v(n4) val=0.9 rise=1
.meas tran cell_fall trig v(n0) val=0.9 fall=1 targ v(n4) val=0.9 fall=1
.end
