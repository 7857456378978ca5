* {title}
* Kerrow arc deck: {cell} {related_pin} -> {pin} ({timing_sense}), side inputs {when}.
* One transient holds both edges of {related_pin}: it ramps up at {t_rise_ns}n and down at {t_fall_ns}n,
* each over the full swing in {ramp_ns}n (the library's driver waveform: a straight ramp).
{models}
* tolerances tighter than ngspice's own: at slow ramps the output trips where the input crosses the
* cell's switching point, so a small voltage error there is a large delay error
.options reltol=1e-5 trtol=1
.temp {temp_c}
.param vdd={vdd}
{subckt}
{supplies}
{side_inputs}
Vin {related_pin} 0 PWL(0 0 {t_rise_ns}n 0 {t_rise_end_ns}n {vdd} {t_fall_ns}n {vdd} {t_fall_end_ns}n 0)
Cload {pin} 0 {load_pf}p
Xdut {ports} {cell}
.save v({related_pin}) v({pin}) i(V{power_pin})
.meas tran {out_first}_delay trig v({related_pin}) val={in_rise_v} rise=1 targ v({pin}) val={out_first_v} {out_first}=1
.meas tran {out_second}_delay trig v({related_pin}) val={in_fall_v} fall=1 targ v({pin}) val={out_second_v} {out_second}=1
.meas tran rise_transition trig v({pin}) val={slew_rise_lower_v} rise=1 targ v({pin}) val={slew_rise_upper_v} rise=1
.meas tran fall_transition trig v({pin}) val={slew_fall_upper_v} fall=1 targ v({pin}) val={slew_fall_lower_v} fall=1
.end
