* garbled: M1 names a model that is nowhere defined
V1 a 0 1
M1 a a 0 0 nosuch_model w=1u l=1u
.meas tran v_a find v(a) at=1n
.end
