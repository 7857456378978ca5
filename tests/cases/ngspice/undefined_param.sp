* garbled: R1's value is a parameter that is nowhere defined (ngspice makes a controlled exit in shared mode)
V1 a 0 1
R1 a 0 {nosuch_param}
.meas tran v_a find v(a) at=1n
.end
