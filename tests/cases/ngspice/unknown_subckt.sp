* garbled: X1 names a subcircuit that is nowhere defined
V1 a 0 1
X1 a 0 nosuch_subckt
R1 a 0 1k
.meas tran v_a find v(a) at=1n
.end
