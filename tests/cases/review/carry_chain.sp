* carry_chain.sp: review issue 5, cases 1 and 2, tt_025C_1v80 (tt models, 1.80 V, 25 C).
* The stage's long path, the carry chain of a 4-bit ripple-carry adder (four maj3_4, carry on C,
* A = a_i = 0, B = b_i = 1: the carry-propagate state, X = C), beside its matched chain of
* 10 maj3_4 in the same state. Every carry node is loaded by the next maj3_4's C and by
* an xnor2_1 sum input (B; A = xnor(a_i, b_i) = 0), the last node by one of each as well.
* One launch ramp drives a maj3_4 in each (the SRC register's output: c0 and r0, real edges);
* the launch edge rises, then falls. Delays 50%/50%, transitions 20-80%.
* Run: python3 tests/cases/review/run_cases.py, which fills the models field with the tt section's model lines
* from kerrow/kit.py and runs the deck as ngspice -b carry_chain.sp beside a .spiceinit of its own.
{models}
.temp 25

.subckt sky130_fd_sc_hd__maj3_4 A B C VGND VNB VPB VPWR X
X0 X a_47_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X a_47_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_47_297# C a_151_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR a_47_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_47_297# B a_482_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 X a_47_297# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_151_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_151_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 a_314_47# B a_47_297# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 a_314_297# B a_47_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 VGND a_47_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 a_47_297# C a_151_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 VPWR A a_314_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 VGND A a_314_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 X a_47_297# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 a_47_297# B a_482_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X16 a_482_297# C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X17 a_482_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X18 VGND a_47_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X19 VPWR a_47_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A a_377_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_377_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y a_47_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_129_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND B a_285_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_47_47# B a_129_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 VPWR B a_47_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_47_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 VGND A a_285_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 a_285_47# a_47_47# Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
* adder operands of every bit: a_i = 0, b_i = 1, so p_i = xnor(a_i, b_i) = 0
Va a0 0 0
Vb b1 0 1.8
Vp p0 0 0
Vlaunch launch 0 PWL(0 0 0.1n 0 0.2667n 1.8 1.9n 1.8 2.0667n 0)
* launch stages: the SRC register's edge into the adder (c0) and into the matched chain (r0)
XLc a0 b1 launch vgnd vgnd vpwr vpwr c0 sky130_fd_sc_hd__maj3_4
XLr a0 b1 launch vgnd vgnd vpwr vpwr r0 sky130_fd_sc_hd__maj3_4
* adder: carries c1..c4, sums s0..s3 (s0 = xnor(p0, c0) is the short path), c4 loaded as the others
XC1 a0 b1 c0 vgnd vgnd vpwr vpwr c1 sky130_fd_sc_hd__maj3_4
XC2 a0 b1 c1 vgnd vgnd vpwr vpwr c2 sky130_fd_sc_hd__maj3_4
XC3 a0 b1 c2 vgnd vgnd vpwr vpwr c3 sky130_fd_sc_hd__maj3_4
XC4 a0 b1 c3 vgnd vgnd vpwr vpwr c4 sky130_fd_sc_hd__maj3_4
XS0 p0 c0 vgnd vgnd vpwr vpwr s0 sky130_fd_sc_hd__xnor2_1
XS1 p0 c1 vgnd vgnd vpwr vpwr s1 sky130_fd_sc_hd__xnor2_1
XS2 p0 c2 vgnd vgnd vpwr vpwr s2 sky130_fd_sc_hd__xnor2_1
XS3 p0 c3 vgnd vgnd vpwr vpwr s3 sky130_fd_sc_hd__xnor2_1
XS4 p0 c4 vgnd vgnd vpwr vpwr s4 sky130_fd_sc_hd__xnor2_1
XC5 a0 b1 c4 vgnd vgnd vpwr vpwr c5 sky130_fd_sc_hd__maj3_4
* matched chain: r1..r10, each node loaded as a carry node
XR1 a0 b1 r0 vgnd vgnd vpwr vpwr r1 sky130_fd_sc_hd__maj3_4
XR2 a0 b1 r1 vgnd vgnd vpwr vpwr r2 sky130_fd_sc_hd__maj3_4
XR3 a0 b1 r2 vgnd vgnd vpwr vpwr r3 sky130_fd_sc_hd__maj3_4
XR4 a0 b1 r3 vgnd vgnd vpwr vpwr r4 sky130_fd_sc_hd__maj3_4
XR5 a0 b1 r4 vgnd vgnd vpwr vpwr r5 sky130_fd_sc_hd__maj3_4
XR6 a0 b1 r5 vgnd vgnd vpwr vpwr r6 sky130_fd_sc_hd__maj3_4
XR7 a0 b1 r6 vgnd vgnd vpwr vpwr r7 sky130_fd_sc_hd__maj3_4
XR8 a0 b1 r7 vgnd vgnd vpwr vpwr r8 sky130_fd_sc_hd__maj3_4
XR9 a0 b1 r8 vgnd vgnd vpwr vpwr r9 sky130_fd_sc_hd__maj3_4
XR10 a0 b1 r9 vgnd vgnd vpwr vpwr r10 sky130_fd_sc_hd__maj3_4
XT0 p0 r0 vgnd vgnd vpwr vpwr t0 sky130_fd_sc_hd__xnor2_1
XT1 p0 r1 vgnd vgnd vpwr vpwr t1 sky130_fd_sc_hd__xnor2_1
XT2 p0 r2 vgnd vgnd vpwr vpwr t2 sky130_fd_sc_hd__xnor2_1
XT3 p0 r3 vgnd vgnd vpwr vpwr t3 sky130_fd_sc_hd__xnor2_1
XT4 p0 r4 vgnd vgnd vpwr vpwr t4 sky130_fd_sc_hd__xnor2_1
XT5 p0 r5 vgnd vgnd vpwr vpwr t5 sky130_fd_sc_hd__xnor2_1
XT6 p0 r6 vgnd vgnd vpwr vpwr t6 sky130_fd_sc_hd__xnor2_1
XT7 p0 r7 vgnd vgnd vpwr vpwr t7 sky130_fd_sc_hd__xnor2_1
XT8 p0 r8 vgnd vgnd vpwr vpwr t8 sky130_fd_sc_hd__xnor2_1
XT9 p0 r9 vgnd vgnd vpwr vpwr t9 sky130_fd_sc_hd__xnor2_1
XT10 p0 r10 vgnd vgnd vpwr vpwr t10 sky130_fd_sc_hd__xnor2_1
XR11 a0 b1 r10 vgnd vgnd vpwr vpwr r11 sky130_fd_sc_hd__maj3_4

.save v(c0) v(c1) v(c2) v(c3) v(c4) v(s0) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
* tmax 5 ps: against 2 ps it moved no delay by more than 0.7 ps (0.05%) and cut the run from 43 s to 19 s
.tran 1p 5.0n 0 5p
* launch edge rise: carries and chain rise, s0 falls
.meas tran cell_rise_c1 trig v(c0) val=0.9 rise=1 targ v(c1) val=0.9 rise=1
.meas tran cell_rise_c2 trig v(c1) val=0.9 rise=1 targ v(c2) val=0.9 rise=1
.meas tran cell_rise_c3 trig v(c2) val=0.9 rise=1 targ v(c3) val=0.9 rise=1
.meas tran cell_rise_c4 trig v(c3) val=0.9 rise=1 targ v(c4) val=0.9 rise=1
.meas tran d_long_rise trig v(c0) val=0.9 rise=1 targ v(c4) val=0.9 rise=1
.meas tran d_short_fall trig v(c0) val=0.9 rise=1 targ v(s0) val=0.9 fall=1
.meas tran d_chain_rise_n1 trig v(r0) val=0.9 rise=1 targ v(r1) val=0.9 rise=1
.meas tran d_chain_rise_n2 trig v(r0) val=0.9 rise=1 targ v(r2) val=0.9 rise=1
.meas tran d_chain_rise_n3 trig v(r0) val=0.9 rise=1 targ v(r3) val=0.9 rise=1
.meas tran d_chain_rise_n4 trig v(r0) val=0.9 rise=1 targ v(r4) val=0.9 rise=1
.meas tran d_chain_rise_n5 trig v(r0) val=0.9 rise=1 targ v(r5) val=0.9 rise=1
.meas tran d_chain_rise_n6 trig v(r0) val=0.9 rise=1 targ v(r6) val=0.9 rise=1
.meas tran d_chain_rise_n7 trig v(r0) val=0.9 rise=1 targ v(r7) val=0.9 rise=1
.meas tran d_chain_rise_n8 trig v(r0) val=0.9 rise=1 targ v(r8) val=0.9 rise=1
.meas tran d_chain_rise_n9 trig v(r0) val=0.9 rise=1 targ v(r9) val=0.9 rise=1
.meas tran d_chain_rise_n10 trig v(r0) val=0.9 rise=1 targ v(r10) val=0.9 rise=1
.meas tran rise_transition_c0 trig v(c0) val=0.36 rise=1 targ v(c0) val=1.44 rise=1
.meas tran rise_transition_c4 trig v(c4) val=0.36 rise=1 targ v(c4) val=1.44 rise=1
.meas tran rise_transition_r0 trig v(r0) val=0.36 rise=1 targ v(r0) val=1.44 rise=1
.meas tran rise_transition_r10 trig v(r10) val=0.36 rise=1 targ v(r10) val=1.44 rise=1
* launch edge fall: carries and chain fall, s0 rises
.meas tran cell_fall_c1 trig v(c0) val=0.9 fall=1 targ v(c1) val=0.9 fall=1
.meas tran cell_fall_c2 trig v(c1) val=0.9 fall=1 targ v(c2) val=0.9 fall=1
.meas tran cell_fall_c3 trig v(c2) val=0.9 fall=1 targ v(c3) val=0.9 fall=1
.meas tran cell_fall_c4 trig v(c3) val=0.9 fall=1 targ v(c4) val=0.9 fall=1
.meas tran d_long_fall trig v(c0) val=0.9 fall=1 targ v(c4) val=0.9 fall=1
.meas tran d_short_rise trig v(c0) val=0.9 fall=1 targ v(s0) val=0.9 rise=1
.meas tran d_chain_fall_n1 trig v(r0) val=0.9 fall=1 targ v(r1) val=0.9 fall=1
.meas tran d_chain_fall_n2 trig v(r0) val=0.9 fall=1 targ v(r2) val=0.9 fall=1
.meas tran d_chain_fall_n3 trig v(r0) val=0.9 fall=1 targ v(r3) val=0.9 fall=1
.meas tran d_chain_fall_n4 trig v(r0) val=0.9 fall=1 targ v(r4) val=0.9 fall=1
.meas tran d_chain_fall_n5 trig v(r0) val=0.9 fall=1 targ v(r5) val=0.9 fall=1
.meas tran d_chain_fall_n6 trig v(r0) val=0.9 fall=1 targ v(r6) val=0.9 fall=1
.meas tran d_chain_fall_n7 trig v(r0) val=0.9 fall=1 targ v(r7) val=0.9 fall=1
.meas tran d_chain_fall_n8 trig v(r0) val=0.9 fall=1 targ v(r8) val=0.9 fall=1
.meas tran d_chain_fall_n9 trig v(r0) val=0.9 fall=1 targ v(r9) val=0.9 fall=1
.meas tran d_chain_fall_n10 trig v(r0) val=0.9 fall=1 targ v(r10) val=0.9 fall=1
.meas tran fall_transition_c0 trig v(c0) val=1.44 fall=1 targ v(c0) val=0.36 fall=1
.meas tran fall_transition_c4 trig v(c4) val=1.44 fall=1 targ v(c4) val=0.36 fall=1
.meas tran fall_transition_r0 trig v(r0) val=1.44 fall=1 targ v(r0) val=0.36 fall=1
.meas tran fall_transition_r10 trig v(r10) val=1.44 fall=1 targ v(r10) val=0.36 fall=1
.end
