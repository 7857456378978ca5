* maj3_4_toggles.sp: review issue 5, case 3, tt_025C_1v80 (tt models, 1.80 V, 25 C).
* A rises at 0.1 ns and falls at 1.1 ns (slew 0.1 ns: full ramp 0.1667 ns); X unloaded.
* X1: B = C = 0, so X = maj(A, B, C) stays 0.  X2: B = C = 1, so X stays 1.
* Each has its own VPWR source (VPB on it too); energy from VPWR over each edge's 1 ns window
* = -1.8 V x integ i, and over the fall edge's 10 ns window to show what the settling tail adds.
* Run: python3 tests/cases/review/run_cases.py, which fills the models field with the tt section's model lines
* from kerrow/kit.py and runs the deck as ngspice -b maj3_4_toggles.sp beside a .spiceinit of its own.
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

Vgnd vgnd 0 0
Vhi hi 0 1.8
Vlo lo 0 0
Vpwr_bc0 vpwr1 0 1.8
Vpwr_bc1 vpwr2 0 1.8
Va_bc0 a1 0 PWL(0 0 0.1n 0 0.2667n 1.8 1.1n 1.8 1.2667n 0)
Va_bc1 a2 0 PWL(0 0 0.1n 0 0.2667n 1.8 1.1n 1.8 1.2667n 0)
* pins: A B C VGND VNB VPB VPWR X
X1 a1 lo lo vgnd vgnd vpwr1 vpwr1 x1 sky130_fd_sc_hd__maj3_4
X2 a2 hi hi vgnd vgnd vpwr2 vpwr2 x2 sky130_fd_sc_hd__maj3_4
.save v(x1) v(x2) i(vpwr_bc0) i(vpwr_bc1)
* gear: trapezoidal ringing leaves +-0.5 uA on the supply current after an edge (energies agree to 0.01 fJ)
.option method=gear
.tran 1p 11.1n 0 2p
.meas tran x_max_bc0 max v(x1)
.meas tran x_min_bc0 min v(x1)
.meas tran x_max_bc1 max v(x2)
.meas tran x_min_bc1 min v(x2)
.meas tran q_bc0_rise integ i(vpwr_bc0) from=0.1n to=1.1n
.meas tran energy_bc0_rise param='-1.8*q_bc0_rise'
.meas tran i_end_bc0_rise find i(vpwr_bc0) at=1.098n
.meas tran q_bc0_fall integ i(vpwr_bc0) from=1.1n to=2.1n
.meas tran energy_bc0_fall param='-1.8*q_bc0_fall'
.meas tran i_end_bc0_fall find i(vpwr_bc0) at=2.098n
.meas tran i_static_bc0 find i(vpwr_bc0) at=0.05n
.meas tran q_bc0_fall_10n integ i(vpwr_bc0) from=1.1n to=11.1n
.meas tran energy_bc0_fall_10n param='-1.8*q_bc0_fall_10n'
.meas tran q_bc1_rise integ i(vpwr_bc1) from=0.1n to=1.1n
.meas tran energy_bc1_rise param='-1.8*q_bc1_rise'
.meas tran i_end_bc1_rise find i(vpwr_bc1) at=1.098n
.meas tran q_bc1_fall integ i(vpwr_bc1) from=1.1n to=2.1n
.meas tran energy_bc1_fall param='-1.8*q_bc1_fall'
.meas tran i_end_bc1_fall find i(vpwr_bc1) at=2.098n
.meas tran i_static_bc1 find i(vpwr_bc1) at=0.05n
.meas tran q_bc1_fall_10n integ i(vpwr_bc1) from=1.1n to=11.1n
.meas tran energy_bc1_fall_10n param='-1.8*q_bc1_fall_10n'
.end
