* RC step: a short deck for the pool's bookkeeping tests (t_half = RC ln 2)
V1 a 0 pwl(0 0 10p 1)
R1 a b {r_ohm}
C1 b 0 1p
.meas tran t_half when v(b)=0.5 rise=1
.end
