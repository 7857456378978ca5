* {title}
* Kerrow Monte Carlo sample: {cell} at {corner}, seed {seed}. The models are the kit's {process} section
* (MC_MM_SWITCH=1, MC_PR_SWITCH=0): every device draws its own threshold shift once, when the deck is
* loaded, so every arc state and both edges measured in this deck share one draw.
* Each input has a PWL source. For one arc state, alter each side input to its level, e.g.
*   alter @v{first_input}[pwl] = [ 0 {vdd} 1n {vdd} 2n {vdd} ]
* the related input to the ramp as in arc.sp, and the output's load, e.g. alter cload_{first_output} = 0.01p,
* then run `tran` once an edge and measure as arc.sp says. A device's drawn shift:
*   print @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
.option seed={seed}
{models}
.options reltol=1e-5 trtol=1
.temp {temp_c}
.param vdd={vdd}
{subckt}
{supplies}
{inputs}
{loads}
* Vedge is tied to nothing in the cell. Where the ramp is long beside the output edge, each run alters
* its PWL to corners every output-edge step over the expected edge and lets the rest take the ramp's
* step (delay.py, ArcDeck.pace); 1 s is past every run's end.
Vedge edge 0 PWL(0 0 1 0)
Redge edge 0 1k
Xdut {ports} {cell}
.save {saved}
.end
