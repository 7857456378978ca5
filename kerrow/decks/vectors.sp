* Kerrow vectors.sp: DC operating point of {cell} at one input vector (discovery, D3).
* Rails at {vdd_v} V and 0 V, {temp_c} C, the kit's {process} models; every input is an ideal source.
* By hand: load this deck in ngspice, run `op` and `print v(OUT)`; move to the next vector with
* `alter vin_PIN dc = VOLTS` on each input and `op` again.
{models}
.temp {temp_c}

{subckt}

* rails and wells
{supplies}

* inputs, all low until altered
{inputs}

xcell {ports} {cell}

.op
.end
