* a cell whose power figures follow from one element each: Cin is the pin's capacitance, Rleak the
* leakage in both states, Cint the energy of a rising output (rise_power Cint*vdd^2, fall_power 0)
.subckt handbuf A VGND VNB VPB VPWR X
Cin A VGND 2f
Rleak VPWR VGND 1g
Cint X VGND 5f
* smooth switches with a dead band between 0.5 and 1.3 V on A, so no crossover current; a switch whose
* current steps would cost the supply integral a step's error
Bup VPWR X I = 1m * (1 + tanh((V(A) - 1.3) / 0.05)) / 2 * (V(VPWR) - V(X))
Bdown X VGND I = 1m * (1 + tanh((0.5 - V(A)) / 0.05)) / 2 * (V(X) - V(VGND))
.ends
