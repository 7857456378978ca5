* {title}
* Kerrow pin capacitance deck: {cell} pin {pin}, side inputs {when}, outputs unloaded.
* The pin ramps up at {t_rise_ns}n and down at {t_fall_ns}n over {ramp_ns}n; the charge drawn from
* its source over each edge, divided by the swing, is its rise and fall capacitance.
{models}
.temp {temp_c}
.param vdd={vdd}
{subckt}
{supplies}
{side_inputs}
Vin {pin} 0 PWL(0 0 {t_rise_ns}n 0 {t_rise_end_ns}n {vdd} {t_fall_ns}n {vdd} {t_fall_end_ns}n 0)
Xdut {ports} {cell}
.save i(Vin) v({pin})
.meas tran charge_rise integ i(Vin) from={t_rise_ns}n to={t_fall_ns}n
.meas tran charge_fall integ i(Vin) from={t_fall_ns}n to={t_stop_ns}n
.tran {tmax_ns}n {t_stop_ns}n 0 {tmax_ns}n
.end
