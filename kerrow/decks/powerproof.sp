* {title}
* Kerrow power proof, the second route: {cell} at {corner}.
* {stimulus}
{models}
.option {options}
.temp {temp_c}
{subckt}
{supplies}
{inputs}
{loads}
Xdut {ports} {cell}
.save {saved}
{measures}
.tran {tmax_ns}n {tstop_ns}n 0 {tmax_ns}n
.end
