* a deck whose worker dies every time: it includes a file that includes itself
.include {self_include}
V1 a 0 1
R1 a 0 1k
.meas tran v_a find v(a) at=1n
.end
