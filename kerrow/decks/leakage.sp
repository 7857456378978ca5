* {title}
* Kerrow leakage deck: {cell} at {corner}, the static supply current at each input vector.
* Rails and wells at {vdd} V and 0 V, {temp_c} C; every input is an ideal source, all low until altered.
* gmin is {gmin} S. At ngspice's default of 1e-12 S the conductance it puts across every junction
* carries about as much current as the cell's own leakage, a few pA.
* leakage_power is {vdd} V times the current out of {sources}. The nwell counts with the rail: where
* an output is low, nearly all of the leakage flows from it through the pull-up's drain junction, and a
* design ties it to the rail. By hand: run `op` and
* `print {current}`; reach the next vector by `alter V{first_input} dc = {vdd}` on each input that changes, then `op`.
{models}
.temp {temp_c}
.option gmin={gmin}

{subckt}

* rails and wells
{supplies}

* inputs
{inputs}

Xdut {ports} {cell}

.op
.end
