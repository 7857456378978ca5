* o2bb2a_2_toggles.sp: review issue 5, case 3, tt_025C_1v80 (tt models, 1.80 V, 25 C).
* A1_N rises at 0.1 ns and falls at 1.1 ns (slew 0.1 ns: full ramp 0.1667 ns); X unloaded.
* X1 (quiet): A2_N = 1, B1 = B2 = 0, so X = (!A1_N | !A2_N) & (B1 | B2) stays 0.
* X2 (switching, for scale): A2_N = 1, B1 = 1, B2 = 0, so X = !A1_N switches.
* Each has its own VPWR source (VPB on it too); energy from VPWR over each edge's 1 ns window
* = -1.8 V x integ i, and over the fall edge's 10 ns window to show what the settling tail adds.
* Run: python3 tests/cases/review/run_cases.py, which fills the models field with the tt section's model lines
* from kerrow/kit.py and runs the deck as ngspice -b o2bb2a_2_toggles.sp beside a .spiceinit of its own.
{models}
.temp 25

.subckt sky130_fd_sc_hd__o2bb2a_2 A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X0 VPWR A1_N a_295_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 a_295_369# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_581_47# B2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VGND a_84_21# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_294_47# A2_N a_295_369# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VGND A1_N a_294_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 X a_84_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_84_21# a_295_369# a_581_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 X a_84_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 VPWR a_295_369# a_84_21# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X10 VPWR a_84_21# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 a_665_369# B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X12 a_84_21# B2 a_665_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X13 VGND B1 a_581_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

Vgnd vgnd 0 0
Vhi hi 0 1.8
Vlo lo 0 0
Vpwr_quiet vpwr1 0 1.8
Vpwr_switch vpwr2 0 1.8
Va1n_quiet a1n1 0 PWL(0 0 0.1n 0 0.2667n 1.8 1.1n 1.8 1.2667n 0)
Va1n_switch a1n2 0 PWL(0 0 0.1n 0 0.2667n 1.8 1.1n 1.8 1.2667n 0)
* pins: A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X1 a1n1 hi lo lo vgnd vgnd vpwr1 vpwr1 x1 sky130_fd_sc_hd__o2bb2a_2
X2 a1n2 hi hi lo vgnd vgnd vpwr2 vpwr2 x2 sky130_fd_sc_hd__o2bb2a_2
.save v(x1) v(x2) v(a1n1) i(vpwr_quiet) i(vpwr_switch)
* gear: trapezoidal ringing leaves +-0.5 uA on the supply current after an edge (energies agree to 0.01 fJ)
.option method=gear
.tran 1p 11.1n 0 2p
.meas tran x_max_quiet max v(x1)
.meas tran x_min_quiet min v(x1)
.meas tran cell_fall_switch trig v(a1n2) val=0.9 rise=1 targ v(x2) val=0.9 fall=1
.meas tran cell_rise_switch trig v(a1n2) val=0.9 fall=1 targ v(x2) val=0.9 rise=1
.meas tran q_quiet_rise integ i(vpwr_quiet) from=0.1n to=1.1n
.meas tran energy_quiet_rise param='-1.8*q_quiet_rise'
.meas tran i_end_quiet_rise find i(vpwr_quiet) at=1.098n
.meas tran q_quiet_fall integ i(vpwr_quiet) from=1.1n to=2.1n
.meas tran energy_quiet_fall param='-1.8*q_quiet_fall'
.meas tran i_end_quiet_fall find i(vpwr_quiet) at=2.098n
.meas tran i_static_quiet find i(vpwr_quiet) at=0.05n
.meas tran q_quiet_fall_10n integ i(vpwr_quiet) from=1.1n to=11.1n
.meas tran energy_quiet_fall_10n param='-1.8*q_quiet_fall_10n'
.meas tran q_switch_rise integ i(vpwr_switch) from=0.1n to=1.1n
.meas tran energy_switch_rise param='-1.8*q_switch_rise'
.meas tran i_end_switch_rise find i(vpwr_switch) at=1.098n
.meas tran q_switch_fall integ i(vpwr_switch) from=1.1n to=2.1n
.meas tran energy_switch_fall param='-1.8*q_switch_fall'
.meas tran i_end_switch_fall find i(vpwr_switch) at=2.098n
.meas tran i_static_switch find i(vpwr_switch) at=0.05n
.meas tran q_switch_fall_10n integ i(vpwr_switch) from=1.1n to=11.1n
.meas tran energy_switch_fall_10n param='-1.8*q_switch_fall_10n'
.end
