* {title}
* Kerrow device sweep: one sky130_fd_pr__{kind}, w={w_um} l={l_um} (um), at {temp_c} C, drain at {vd_v} V.
* Source and body at 0; sweep the gate from 0 to {vg_stop_v} V by hand with
*   dc vg 0 {vg_stop_v} {vg_step_v}
* and read -i(Vd) (the drain current; negate it for the pfet) and ngspice's own threshold,
* @m.xm1.msky130_fd_pr__{kind}[vth], at each gate voltage.
{models}
.temp {temp_c}
Vd d 0 {vd_v}
Vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{kind} w={w_um} l={l_um}
.save v(g) i(Vd) @m.xm1.msky130_fd_pr__{kind}[vth]
.end
