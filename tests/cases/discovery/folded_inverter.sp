* Kerrow discovery case: an inverter written with a '+' continuation, nf= and mult=, drain and source
* in the other order, and a trailing subckt that must not be read.

.subckt case_folded_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=1.3 l=150000u nf=2 mult=1
* a comment inside the cell
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=0.15 nf=2 mult=2

.ends case_folded_inverter

.subckt case_after A Y
R1 A Y 1
.ends
