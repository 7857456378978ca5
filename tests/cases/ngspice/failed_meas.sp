* a measurement that cannot succeed: v(b) never reaches 5 V on a 1 V step
V1 a 0 pwl(0 0 10p 1)
R1 a b 1k
C1 b 0 1p
.meas tran t_never when v(b)=5 rise=1
.end
