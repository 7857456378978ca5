* {title}
* Kerrow arc deck: {cell} {related_pin} -> {pin} ({timing_sense}), side inputs {when}.
* One transient a point and an edge, from the DC state of the input's starting level, so no earlier
* edge leaves the cell's inner nodes unsettled. As written, {related_pin} ramps up at {t_start_ns}n over
* {ramp_ns}n (the library's driver waveform: a straight ramp); for the other edge, alter the PWL to
* start at {vdd} and ramp to 0. After `tran`, measure by hand as kerrow/characterise/delay.py does:
*   meas tran cell_rise trig v({related_pin}) val={in_v} rise=1 targ v({pin}) val={out_rise_v} rise=1
*   meas tran rise_transition trig v({pin}) val={slew_low_rise_v} rise=1 targ v({pin}) val={slew_high_rise_v} rise=1
* (cell_fall and fall_transition with fall=1 and the fall thresholds {out_fall_v}, {slew_high_fall_v}, {slew_low_fall_v}),
* and the supply charge as the integral of i(V{power_pin}) from the ramp's start to the end of the run.
* Where the supply still draws at the end, the edge is run again with a longer tstop for its charge.
{models}
* tolerances tighter than ngspice's own: at slow ramps the output trips where the input crosses the
* cell's switching point, so a small voltage error there is a large delay error
.options reltol=1e-5 trtol=1
.temp {temp_c}
.param vdd={vdd}
{subckt}
{supplies}
{side_inputs}
Vin {related_pin} 0 PWL(0 0 {t_start_ns}n 0 {t_end_ns}n {vdd})
Cload {pin} 0 {load_pf}p
Xdut {ports} {cell}
.save v({related_pin}) v({pin}) i(V{power_pin})
.end
