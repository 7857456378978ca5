* {title}
* Kerrow stage deck: the bundled-data stage of {netlist_name} (the 4-bit ripple-carry adder and its
* matched chain of {chain_stages} maj3_4) at {corner}, one stage_chain and one stage_logic a copy.
* a0..a3 and tie_hi are held at {vdd} V, b0..b3 and tie_lo at 0. {sequence}
* The first edges start at {start_ns}n; each ramp runs {ramp_ns}n full swing (the library's
* {launch_slew_ns}n slew). Each path is timed between the 50% crossings ({half_v} V) of its nets, e.g.
* the carry out of the first falling launch in copy xfall:
*   meas tran c0_fall_c4 trig v(fall_c0) val={half_v} fall=1 targ v(fall_c4) val={half_v} fall=1
{models}
.options reltol={reltol} trtol=1
.temp {temp_c}
.param vdd={vdd}
{subckts}
.include {netlist}
VPWR VPWR 0 {vdd}
VGND VGND 0 0
{held}
{sources}
{instances}
.save {saves}
.tran {tmax_ns}n {tstop_ns}n 0 {tmax_ns}n
.end
