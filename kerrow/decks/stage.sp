* {title}
* Kerrow stage deck: two copies of the bundled-data stage ({netlist_name}: the 4-bit ripple-carry
* adder and its matched chain of {chain_stages} maj3_4) at {corner}, so that both data edges start
* from the DC state, as the library is characterised. a0..a3 and tie_hi are held at {vdd} V, b0..b3
* and tie_lo at 0. At {start_ns}n, over {ramp_ns}n full swing (the library's {launch_slew_ns}n slew),
* the request rises in both copies, c0 falls in copy xfall and rises in copy xrise. Each path is
* timed between the 50% crossings ({half_v} V) of its nets, e.g. the falling carry out:
*   meas tran c0_fall_c4 trig v(fall_c0) val={half_v} fall=1 targ v(fall_c4) val={half_v} fall=1
{models}
.options reltol=1e-5 trtol=1
.temp {temp_c}
.param vdd={vdd}
{subckts}
.include {netlist}
VPWR VPWR 0 {vdd}
VGND VGND 0 0
{held}
Vfall_c0 fall_c0 0 PWL(0 {vdd} {start_ns}n {vdd} {end_ns}n 0)
Vrise_c0 rise_c0 0 PWL(0 0 {start_ns}n 0 {end_ns}n {vdd})
Vreq req 0 PWL(0 0 {start_ns}n 0 {end_ns}n {vdd})
Xfall {fall_ports} stage
Xrise {rise_ports} stage
.save {saves}
.tran {tmax_ns}n {tstop_ns}n 0 {tmax_ns}n
.end
