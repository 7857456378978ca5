* {title}
* Kerrow delay-line deck: {stages} stages of {cell}, {related_pin} -> {pin} ({timing_sense}), side inputs {when}.
* Stage k takes node n(k-1) on {related_pin} and drives n(k) from {pin}; one more copy loads n{stages}, so
* every stage drives the same pin. n0 carries a {polarity}-going pulse {width_ns}n wide between its 50%
* crossings. Its {leading} and {trailing} ramps are straight, over {lead_ramp_ns}n and {trail_ramp_ns}n full swing: the
* library's driver waveform at each edge's operating slew in the chain. A stage's pulse is dead when
* v(nk) lacks either 50% crossing ({half_v} V); otherwise its width is the time between them:
*   meas tran width_k trig v(nk) val={half_v} {leading}=1 targ v(nk) val={half_v} {trailing}=1
{models}
* trtol is left at ngspice's default of 7: against trtol=1 at twice the steps an edge, no width of
* maj3_4's chains moved by more than 1.7 ps at any corner, for half as many CPU seconds
.options reltol=1e-5
.temp {temp_c}
.param vdd={vdd}
{subckt}
{supplies}
{side_inputs}
Vin n0 0 PWL({pwl})
{instances}
.save {saves}
.tran {tmax_ns}n {tstop_ns}n 0 {tmax_ns}n
.end
