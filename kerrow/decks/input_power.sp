* {title}
* Kerrow input power deck: {cell} pin {pin}, side inputs {when}, outputs unloaded; no output switches.
* {pin} ramps up at {t_rise_ns}n and down at {t_fall_ns}n over {ramp_ns}n (the library's driver waveform).
* The energy of an edge is {vdd} V times the charge that {supply} delivers from its start to the start of
* the next edge (or the end of the run), less the leakage over that time. The nwell's share is left out,
* as in the arc decks: what it gives on one edge it takes back on the other. By hand:
* `meas tran charge_rise integ i({supply}) from={t_rise_ns}n to={t_fall_ns}n` and
* `meas tran charge_fall integ i({supply}) from={t_fall_ns}n to={t_stop_ns}n`; delivered charge reads negative.
{models}
.temp {temp_c}
.param vdd={vdd}
{subckt}

* rails and wells
{supplies}

* side inputs at the state's levels
{side_inputs}

Vin {pin} 0 PWL(0 0 {t_rise_ns}n 0 {t_rise_end_ns}n {vdd} {t_fall_ns}n {vdd} {t_fall_end_ns}n 0)
Xdut {ports} {cell}

.save {saved}
.tran {tmax_ns}n {t_stop_ns}n 0 {tmax_ns}n
.end
