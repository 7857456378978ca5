* Kerrow discovery case: a width that is not a number (must fail at line 5).

.subckt case_garbled_width A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=150000u
.ends
