* Kerrow discovery case: pull-up on A and pull-down on B fight at A=0 B=1, so Y sits between the
* rails there and that vector must be reported (D3).

.subckt case_ratioed_fight A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=400000u
.ends
