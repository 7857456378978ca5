# Kerrow

Kerrow reads one sky130_fd_sc_hd SPICE subcircuit, finds from its transistors what the cell does
(pins, pg_pins, each output's function, the timing arcs with their `when` states) and writes Liberty
that OpenSTA and Yosys read, with every figure measured in its own ngspice runs, driven through
libngspice with ctypes. On that library it is to carry out the statistical timing method of the
bundled-data statistical timing paper (IET Computers & Digital Techniques, 2026) for self-timed
pipelines under voltage scaling: per-gate mean and sigma from Monte Carlo, the unified delay formula
across supply, the pulse condition of delay lines and timing yield.

## Getting started

The specification's items (D1 to D6, M1 to M8, Y1 to Y4, F1 to F3, C1 to C8 and N1) and their bounds
are defined in `doc/specification.rst`. This README names them only.

    make venv    # .venv with the packages pinned in pyproject.toml
    make prove   # discovers the eight cells and proves them against the kit's Liberty (D6)

`make prove` takes seconds. `time make prove PYTHON=python3` on a fresh clone of commit 6a765be
(2026-12-20 13:51 UTC, 8 cores, while a `make lib` kept all eight busy) took 8.2 s wall and 8.5 s user.
The main job and CI come next:

    make lib     # every corner, refined grids, both Monte Carlo runs
    make test    # CI

| command | cores | wall | run |
|---|---|---|---|
| `make lib JOBS=8` | 8 | 56 min 12 s | fresh clone of commit 7605ccc, 2026-12-20 23:29 to 2026-12-21 00:25 UTC, the machine alone |
| `bash .ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 28 min 53 s | fresh clone of commit c24d778, 2026-12-21, CI=true, empty HOME, no TERM (`env -i`), for its first 13 min beside a 6-core run of the same commit |
| `bash .ci/run` (`make test`) | 6 (`taskset -c 2-7`) | 13 min 28 s | fresh clone of commit c24d778, 2026-12-21, CI=true, empty HOME, beside a 2-core run of the same commit |

`make lib` has not been timed on 2 cores. Its 24,275 worker CPU seconds at commit 7605ccc put it near
3 h 22 min there, an estimate. Since that run, `make lib` also runs the delay-line study, which took
36 s wall on 6 cores on its own (the run that wrote `reports/pulse.md`, at commit a9b0ddf) and has not been
timed within `make lib`. `reports/runtime.md` gives
these runs by phase and step.

## What it writes

One Liberty file a corner, `build/lib/kerrow__<corner>.lib`, at the three library corners
tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, each holding the eight cells a21oi_1, o2bb2a_2,
mux2i_1, xnor2_1, maj3_4, buf_8, inv_1 and nand2_1:

| group | what it holds |
|---|---|
| header | units, thresholds, slew derate, default_max_transition and operating conditions of the kit's own Liberty at that corner |
| pin | direction, function, capacitance, rise_capacitance, fall_capacitance, max_capacitance |
| timing | cell_rise, cell_fall, rise_transition, fall_transition per sensitising state (`when`), and a group without `when` that holds the slowest state |
| timing, tt_025C_1v80 only | ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition, ocv_sigma_fall_transition (`sigma_type : early_and_late`), the delay pair and the transition pair each on a template of its own, refined per arc from every other point of the header's 7x7 grid; the group without `when` takes each entry's sigma from the state whose delay it holds |
| internal_power | rise_power and fall_power per arc on the arc's own grid, half the load's C vdd^2 off each edge (`switching_power_split_model`, as the kit writes it); on input pins, the energy of toggles that switch no output |
| leakage_power | one group per input vector with its `when`, and cell_leakage_power as their mean |

A table's slew axis is the delay template's count of points from the header's driver waveform index
and its load axis runs geometrically from 0.5 fF to the output's max_capacitance. Grid refinement
then adds midpoints where bilinear interpolation misses direct runs by more than half the M5 bound,
in at most three rounds, and a last round checks what the third added; a cell whose tables still miss
the whole bound there is left out. `reports/refinement.md` lists what was added per arc and corner.
Each edge of each point is its own transient, started from the DC state of the input's first level.

An edge's delay and slew come from a run that ends once the output is within 1% of its rail. Inner
nodes of a stack can go on charging, or hand charge back, for nanoseconds after that (the first stage
of maj3_4 does after X falls), so the edge's supply charge comes from a run that lasts until the supply
has settled. Such a run doubles the window, at most seven times, until the window's last quarter
carries at most 1e-17 C beyond the resting current of the input's new level, or until that quarter,
carried on as a geometric series at the ratio of the last two quarters, is within 1% of the charge the
edge's internal_power figure stands for. An input toggle that switches no output runs both edges in one
transient, and its wait is doubled until each edge's last quarter carries at most 1% of the charge the
edge moved beyond the resting current.

`kerrow prove power` holds pin capacitance, state leakage and internal energy to second simulations
(M8). It judges each internal_power table at its first grid point, where an edge's window is
shortest, and at the middle of its last intervals, with 20 default_max_transition after each edge. On
the committed `lib/` (`make power` after the `make tables TABLES_SAMPLE=committed` at commit f957551
that wrote it, 6 cores) every one of the 339 checks at each corner passed, and the greatest ratios
were:

| corner | capacitance | leakage | energy, output pins | energy, input pins |
|---|---|---|---|---|
| tt_025C_1v80 | 1.013 | 1.002 | 1.035 | 1.128 |
| ss_100C_1v60 | 1.013 | 1.000 | 1.035 | 1.126 |
| ff_n40C_1v95 | 1.011 | 1.005 | 1.037 | none past the floor |

Each capacitance figure is maj3_4 B's fall_capacitance, and each output energy figure is xnor2_1 B's
fall_power when A at the first grid point. The input energies are fall_power at 0.01 ns of a21oi_1 A2
when A1&B1 (tt) and of maj3_4 A when B&C (ss). An energy within 0.0002 pJ of its second value, which
the floor decides, is left out of these ratios. Where a node of a stack floats between an input's edges,
the energy of the next edge grows with the wait between them, so the library's adaptive wait and the
proof's fixed one differ most there.

The sigma tables come from the kit's local mismatch (the `tt_mm` section: MC_MM_SWITCH=1,
MC_PR_SWITCH=0). One deck a cell and sample (`kerrow/decks/mc_sample.sp`, `.option seed=<n>`) is loaded
once and measures every arc state and sigma-grid point by `alter`, so that all of a sample's entries
share its draw; it also reads every device's drawn delvto. The library takes seeds 1 to 100. Each entry's
sigma is the regression estimate over the drawn delvto: sigma^2 is the sum of b_j^2 sigma_j^2, with b_j
fitted over the samples and sigma_j from the model expression for the device's w, l and mult, plus the
residual variance. `kerrow prove sigma` reads the tables back from the written file and holds each entry
to the same estimate over seeds 1001 to 1100 (M6), on the sigma grid and at every point between sigma
points that the reference run measured.

`make lib` refines the sigma axes as it refines the NLDM grid, per arc and per kind of table (delay,
transition). Each arc starts from every other point of the header's grid (4x4). In each round the
reference run measures the midpoints of the intervals not split yet, every slew midpoint at every load,
every load midpoint at every slew and the centres of their cells, each midpoint taken from the arc's
own refined NLDM axes. A cell bounded by an interval whose NLDM axis holds no point inside is final,
and the reference run measures its centre, the middle of both intervals. Each round then judges each
kind's current table, interpolated as OpenSTA does, at every point that the reference run has measured
off that kind's axes so far, for either kind and in any round. Where it misses the reference by more
than half of M6's bound on any state of the arc, or on the group without `when`, the point's coordinates
that are not yet on the kind's axes join them, and the library run measures the new points. A final
centre's coordinates also join the arc's NLDM axes, and the cell is measured afresh on them at tt, so
that every sigma point keeps a directly measured nominal value. At most six rounds add points, and one
more only judges, so the loop's last worst is the sigma step's worst between points. The group without
`when` takes, at each point, the state whose printed delay table is greatest there, as a reader of the
file finds it. The sigma step then compares every reference value between sigma points with the final
table and leaves out a kind of table of a cell where one misses M6; such tables stand in
`signoff/pending` with their measured error. The transition sigma needs the finer axes: it falls
steeply where the output edge turns from following the input ramp to following the load, and that
knee runs diagonally through the table. `reports/sigma.md` gives the rounds, the points added per cell
and kind, and the final cells' centres measured, missed and added. The first `make lib` of this loop
was stopped after 113 minutes, past its 100, in its third round (`reports/runtime.md`), so the axes of
the committed `lib/` start from the earlier loop of three rounds without final centres (`make lib` at
commit 7605ccc). The Monte Carlo sample `committed` (`make tables TABLES_SAMPLE=committed`) measures
every arc state on a committed library's axes, the kinds of sigma table that library writes only. Its
reference run measures the base points and the centre of every final cell, and a centre that misses
by more than half of M6's bound joins the axes as above, in as many rounds. `lib/` and
`reports/sigma.md` come from that sample. At commit 0c8e735 it grew the axes of a21oi_1, inv_1,
maj3_4, nand2_1 and o2bb2a_2 at tt in three rounds that added points (inv_1's transition sigma has 38
slews by 35 loads, and its NLDM tables 39 by 39). At commit 682a9fa, which wrote the tables of all three
corners again with the present step ceiling, its first round added a slew and a load to a21oi_1 B1's
axes and its second added none. M6 passed there on all 3,080 sigma-grid entries that its reference run
measured and at 26,296 values between sigma points, the worst at 0.493 of the bound.

A Monte Carlo run forces fine time steps only over the output edge that the nominal tables predict
(`ArcDeck.pace`, through a PWL source tied to nothing in the cell), and lets the rest of a long input
ramp take steps of an eighth of the ramp. The step ceiling over the output edge is an eighth of the
output slew or, where smaller, three M5 bounds of the expected delay, which binds where the ramp is long
beside the edge; nominal runs keep it over the whole transient.

CI re-measures a fixed sample on the committed sigma axes and never refines them: the states that the
bundled-data stage times (inv_1, maj3_4's C to X with A high and B low for the carry, xnor2_1's B to Y
with A low for the sum). Its library run measures every point of the committed axes, its reference run
the 4x4 base points of each state, and `kerrow prove sensitivity` holds inv_1's cell_fall slope to a
second simulation. The other states, and a21oi_1, o2bb2a_2, mux2i_1, buf_8 and nand2_1 whole, are
outside CI's sample for CI's 32 minutes on 2 cores, and the stage times none of them. On the committed
axes a21oi_1's A1 state alone took 508 of the 2,234 worker CPU seconds of CI's two runs at commit
7bc2ad4 (`reports/runtime.md`). `make lib` measures every state.
`lib/ci/kerrow__tt_025C_1v80.lib` is the committed library with the sample's sigma tables only, which
signoff compares with CI's.

Raw sample results are cached as JSON in `build/cache/`, keyed by the sha256 of the deck, every file it
includes, the alters and measurements, the ngspice version, the deck templates and the measuring
modules. `make sigma` rewrites the sigma tables from the cache alone and starts no ngspice.

## The supply study

`kerrow study supply` fits Eq. 1 of the paper (Section 3.1) per arc across supply and temperature
(item Y1) and plays the fit back against direct ngspice runs (item C4). It writes no Liberty. All runs
use the kit's tt models at 1.80, 1.40 and 1.00 V for the fit and at 1.60, 1.20 and 0.90 V for the
playback, each at -55, 25 and 125 C. -55 C lies below every corner the kit characterises (its
coldest shipped Liberty is at -40 C), so the -55 C figures extrapolate the kit's models.

| step | what it measures | deck |
|---|---|---|
| devices | Vth of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at the size the cells use most, by constant current (100 nA times W/L at \|Vds\| = 1.80 V), ngspice's own vth at that bias, the steepest subthreshold decade in mV/decade and S = swing / ln 10 | `kerrow/decks/device_iv.sp` |
| reference points | per arc and output edge, at the state whose delay the tt library's group without `when` holds: the load is four times the related pin's capacitance at that supply and temperature (FO4), the input slew is the output slew that the same arc gives at that load, found by fixed-point iteration | `kerrow/decks/arc.sp`, `kerrow/decks/pincap.sp` |
| fit | K and Esat L by lmfit over the three fitted supplies, Vth and S of the device that switches each stage's output | |
| playback | each arc's predicted delay against its direct run at the playback supplies, per arc class (rise, fall) | |

An arc whose path crosses more than one channel-connected component (buf_8, maj3_4, o2bb2a_2, the
S arcs of mux2i_1 and the positive arcs of xnor2_1) is timed at each switching stage node in the same
transient. Each stage is fitted with the device that switches its output, and the arc's prediction
is the sum of its stages, as the paper's Eq. 3 sums an NMOS and a PMOS term. A reference point whose
slew has not settled within 1% after 12 passes fails the study, naming the arc, supply and
temperature. A fit that does not converge gets no value and is listed in the report.

In the run that `reports/supply.md` names (`make lib` at commit 7605ccc, every arc), the
fit played back at 1.60 and 1.20 V has median errors of +0.9% to +5.2% on rising and +2.5% to +2.8% on
falling arcs, worst +13.0% and -25.0%. At 0.90 V, below the fitted supplies, Eq. 1 falls short: the medians
are -16.5% and -27.3%, worst -36.8% and -46.6%. Summing the stages matters most on falling arcs whose
first stage rises through the hvt pfet. There, one fit with the output's nfet alone misses by up to 98.5%.

`make lib` runs the study on every arc and `make sample` commits its report as `reports/supply.md`.
`make test` runs CI's fixed sample, inv_1 A to Y, nand2_1 A to Y and maj3_4 C to X (the carry of the
planned stage), both edges at all nine fit points and all nine playback points, and writes
`build/reports/supply.md`. The playback errors are reported and not gated.

## The delay-line study

`kerrow study pulse` sets Eq. 2 of the paper (Section 3.1), Nb < PW / |tpLH - tpHL|, beside a
transistor-level chain of 20 identical stages (item Y2). It reads the written libraries and writes
none.

| step | what it does | deck |
|---|---|---|
| chain cell | every non-inverting arc of the eight cells with its side inputs tied to one sensitising state is a candidate; the chain takes the one of largest \|tpLH - tpHL\| in the tt library | |
| operating point | at each corner, tpLH and tpHL are the arc's cell_rise and cell_fall in that corner's library, at the next stage's pin capacitance for each edge and at the slew the stage hands on, found by fixed-point iteration on the tables | |
| width | the narrowing pulse is the one whose leading edge is the slower transition; its width puts Eq. 2's death at stage 12 | |
| chains | the 20-stage chain with the narrowing pulse and with the widening one, at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95; a pulse is dead at the first stage whose output lacks either 50% crossing | `kerrow/decks/chain.sp` |
| second simulation | a two-stage chain of the same cell run alone, its stage-2 width by ngspice's `meas` against the 20-stage chain's | `kerrow/decks/chain.sp` |

The study fails when a chain's run ends before every node is back at rest, when an operating point
does not settle within 12 passes, or when the two-stage chain's width differs from the 20-stage
chain's by more than 1 ps. The death stages and widths are reported and not gated.

In the run that `reports/pulse.md` names, the chain is maj3_4 C to X with A low and B high (tpLH
120.2 ps, tpHL 257.6 ps at tt). At all three corners the low-going pulse that Eq. 2 lets through 11
stages dies at stage 11, one stage early, and the high-going pulse of the same width lives through all
20. Over the first five stages the width shrinks by 138.9, 196.7 and 114.5 ps a stage at tt, ss and ff,
against |tpLH - tpHL| of 137.4, 192.4 and 113.9 ps. As the pulse shortens, its trailing edge passes a
stage faster than the library's settled-state delay (at tt, 116.5 ps through stage 1 and 80.9 ps through
stage 10), and the pulse dies a stage before Eq. 2 says.

`make lib` and `make test` both run the study on the libraries they wrote, and `make sample` writes
`reports/pulse.md` from `make lib`'s run. The report committed now was written by `kerrow study pulse
--lib-dir lib` on the committed libraries, the run it names. The planted fault F2 (`tests/faults/eq2_sum.patch`) makes
`difference_ns` return tpLH + tpHL, and signoff's faults check requires the Eq. 2 hand-calculation tests
of `tests/test_pulse.py` to fail on it.

Cells, arcs or corners whose model misses are left out of the written library and stand in
`signoff/pending` by name with their measured error. Everything of the specification that is not built
yet stands there too, one row each with its reason.

## The bundled-data stage

`kerrow study stage` times one bundled-data stage in the SRBDHF form of the paper's Figure 4 from the
written libraries and sets each timed path beside the transistor-level stage (item C5). A 4-bit
ripple-carry adder of xnor2_1 and maj3_4 is launched from c0, and a matched chain of N maj3_4 between
two inv_1 from the request. Every captured net drives one inv_1 input. `designs/stage.toml` holds N,
the launch cycle T_c and the launch slew, and `kerrow study stage --write-design` writes
`designs/stage.v` (for OpenSTA) and `designs/stage.sp` (for the decks) from it.

| step | what it does | file |
|---|---|---|
| vector | every a_i and the chain's tie_hi high, every b_i and tie_lo low, so the carry ripples through all four bits; set_case_analysis in STA, DC sources in SPICE | `designs/stage.toml` |
| walk | each arc of each path at its own point in the written library: the slew handed on from the arc before, the load the sum of the pin capacitances on the net; the path sigma adds each arc's output slew variation to the root-sum-square of its ocv_sigma_cell | `kerrow/studies/stage.py` |
| OpenSTA | the same Verilog, library, case analysis and launch slew with POCV; each path's mean at quantile 0 and its sigma from quantile 3 | `sta/stage.tcl` |
| stage | one ngspice run a corner with the corner's own model section, holding the chain once and the logic twice, so that both c0 edges start from the DC state | `kerrow/decks/stage.sp` |
| history | at tt, one more run in which c0 and the request each make three edges one T_c apart; each path's delay one cycle after the opposite edge is printed beside its delay from DC, and not gated | `kerrow/decks/stage.sp` |
| error budget | at tt, each timed path's table, ramp and time-step terms, signed; each margin's budget as a share of the margin | `kerrow/studies/sizing.py` |
| sizing | `--size` tries N from 1 upward, then T_c in 10 ps steps, and writes `designs/stage_sizing.json` | |

The study fails when any path's mean from the walk or from OpenSTA differs from the stage's by more
than 10% at any locked corner (C5), when the walk with OpenSTA's slews and OpenSTA differ by more than
0.5% in a mean or 1% in a root-sum-square sigma, when MS falls under 25% of D_long, or when the setup or
hold budget passes 5% of its margin. It also fails on a timed group without the sigma tables the walk
needs, on a stage net that does not switch exactly once, and on a design file that differs from what
the generator writes.

OpenSTA 3.1 sets a pin's slew to the greatest over every timing group of the arc, including groups whose
`when` the case analysis makes false. Their delays are disabled and their slews are not. The walk hands
on the sensitised state's own slew, and compares itself with OpenSTA by a second walk that takes the
slews as OpenSTA does.

In the run that `reports/stage.md` names, N = 5 and T_c = 1.59 ns, the smallest pair within the budget
(N = 4 leaves MS at 10.4% of D_long). At tt the setup budget is +3.25% of MS (324.0 ps) and the hold
budget -4.94% of MH (400.8 ps). Every path is within 3.9% of the stage at every corner but the one-arc
short path from c0's rising edge to s0, which the library puts 7.4% to 7.8% slow: the capture inv_1
draws less charge up to the 50% point than its full-swing pin capacitance (design review case 11-2).
The walk with OpenSTA's slews agrees with OpenSTA within 0.05% a path. One cycle after the opposite
edge, the chain runs 28.8 ps and the falling carry out 22.9 ps faster than from DC. That history is
printed beside the budget and not gated (design review DR-33).

`make lib` and `make test` run the study on the libraries they wrote, and `make sample` writes
`reports/stage.md` with the sizing table.

## Tools it needs

| tool | what for | where it comes from |
|---|---|---|
| ngspice 45 with libngspice (`libngspice.so`) | every measurement | the machine's EDA install (`/usr/local/lib/libngspice.so`; set `KERROW_LIBNGSPICE` for another) |
| the sky130A kit in `$PDK_ROOT` | subcircuits, model sections (`libs.tech/combined`), shipped Liberty headers, LEF sizes | the machine's kit install (`/opt/pdk`) |
| Python 3.11 with numpy, scipy, lmfit, networkx, liberty-parser, pytest | the code and its tests | PyPI, pinned in `pyproject.toml`, installed into `.venv` by `make` |
| OpenSTA (`sta`) | reads every Liberty written | the machine's EDA install |
| Yosys | reads the Liberty and maps a 4-bit adder onto it (`tests/test_mapping.py`) | the machine's EDA install |
| `signoff` | the project's sign-off: it simulates the written Liberty again and judges it | the machine (`/opt/signoff`) |

Where the code or the tests start a tool as a process of its own (yosys, sta, batch ngspice, signoff
in `make bench`, git, patch), they do so through `kerrow/tools.py`. A run that outlasts a generous
wait (900 s for yosys, sta and ngspice, 3600 s for signoff) is ended with its children and fails,
naming the tool, the command and its log. Yosys runs with a short TMPDIR of its own, because with no
terminal its ABC co-process stalls when the path of ABC's script runs past 80 columns.

`signoff run signoff/kerrow.toml` is the sign-off. Its last line decides: only `SIGNOFF PASS` is signed
off. While `signoff/pending` holds rows, the last line is `SIGNOFF OPEN`, which is not signed off.

## Two commands

    make lib     # the main job: discover and prove the cells, refine every grid, write build/lib/kerrow__<corner>.lib,
                 # every sigma entry from both Monte Carlo runs and their agreement check
    make test    # CI: the libraries written afresh, unit tests, their own checks, then `signoff run`

`make test` first writes the three libraries on the axes of the committed sample in `lib/` (`make
tables`), so CI measures every table afresh without repeating the refinement, which only `make lib`
runs. `make tables` then runs both Monte Carlo runs on CI's fixed sample and writes their sigma tables. The
tests run next (`tests/test_mapping.py` maps a 4-bit adder onto each library just written, and
`tests/test_pocv.py` times a path under OpenSTA's POCV), then `kerrow prove power` holds capacitance,
leakage and energy to the project's own bounds (M8), `kerrow prove sigma` holds the sigma tables to the
reference run (M6) and `kerrow prove sensitivity` holds one fitted slope to a second simulation. The
supply study runs on CI's sample of arcs and writes `build/reports/supply.md`, and the delay-line study
runs its chains at the three corners and writes `build/reports/pulse.md`. The stage study times the
bundled-data stage at the committed N and T_c on the three libraries (C5) and writes
`build/reports/stage.md`. Signoff (C6) judges all three
corners, compares `lib/` with what CI just built and plants faults F1 (sigma written as variance) and F2
(Eq. 2 with the sum of the delays) in copies. Last, `kerrow report accuracy` and `kerrow report sigma` write
`build/reports/accuracy.md` and `build/reports/sigma.md` from that run. `.ci/run` installs what it needs and
calls `make test`.

Other targets:

| target | what it does |
|---|---|
| `make tables` | the three libraries on the committed axes of `lib/`, measured afresh (`TABLES_SAMPLE=committed`: the sigma tables of every arc state, not CI's sample alone, refined at the centres of final cells) |
| `make sample` | copies `build/lib/*.lib` (and the CI sample's tt library) into `lib/` and writes `reports/refinement.md`, `reports/accuracy.md`, `reports/sigma.md`, `reports/supply.md`, `reports/pulse.md` and `reports/stage.md` |
| `make montecarlo SAMPLE=all` | the sample decks of both runs not yet in the cache, round by round as the sigma axes are refined (`SAMPLE=ci`: CI's fixed sample on the committed axes; `SAMPLE=committed`: every arc state on them, with the centres of their final cells) |
| `make sigma` | the sigma tables rewritten from the cached samples |
| `make prove-sigma` | `kerrow prove sigma` and `kerrow prove sensitivity` |
| `make bench` | CPU seconds by phase of the last build, discovery time, the cost and step error of an arc point per cell, the CPU seconds of one Monte Carlo sample per cell, and one timed signoff run |
| `make power` | `kerrow prove power` at every corner |
| `make study` | the supply study on CI's sample of arcs (`STUDY=all`: every arc), into `build/study/` |
| `make pulse` | the delay-line study on the libraries in `build/lib`, into `build/study/pulse.json` and `build/study/pulse.md` |
| `make stage` | the stage study on the libraries in `build/lib` at the committed N and T_c, into `build/study/stage.json` and `build/study/stage.md` |

The commands behind them:

    .venv/bin/python -m kerrow.cli discover a21oi_1          # prints the cell view, writes build/discovery/a21oi_1.json
    .venv/bin/python -m kerrow.cli prove discovery           # every view against the kit's Liberty, exit 1 on a mismatch
    .venv/bin/python -m kerrow.cli build --corners tt_025C_1v80 --cells a21oi_1 buf_8 -j 8
    .venv/bin/python -m kerrow.cli prove power --corner tt_025C_1v80
    .venv/bin/python -m kerrow.cli montecarlo --sample ci -j 8 # both runs' sample decks into build/cache
    .venv/bin/python -m kerrow.cli sigma                     # the sigma tables from the cache, no ngspice
    .venv/bin/python -m kerrow.cli prove sigma               # M6, exit 1 on a miss
    .venv/bin/python -m kerrow.cli report accuracy --run "make test"
    .venv/bin/python -m kerrow.cli report refinement --run "make lib"
    .venv/bin/python -m kerrow.cli study supply --sample ci -j 8     # devices, reference points, fits, playback
    .venv/bin/python -m kerrow.cli report supply --devices build/study/devices.ci.json --study build/study/supply.ci.json
    .venv/bin/python -m kerrow.cli study pulse --lib-dir build/lib -j 8    # chain cell, operating points, chains
    .venv/bin/python -m kerrow.cli report pulse --study build/study/pulse.json
    .venv/bin/python -m kerrow.cli study stage -j 8                        # walk, OpenSTA, the stage at three corners, budget
    .venv/bin/python -m kerrow.cli study stage --size -j 8                 # the smallest N and T_c, into designs/stage_sizing.json
    .venv/bin/python -m kerrow.cli study stage --write-design              # designs/stage.v and stage.sp from stage.toml

## Layout

`kerrow/` holds the code: `kit.py` is the only module that knows the kit's paths, `ngspice.py` the
libngspice session, `jobs.py` the process pool, `runs.py` the run line that every written file names,
then `discovery/`, `characterise/` (the nominal measurements), `variation/` (the Monte Carlo runs, the
sigma estimator and the LVF tables), `studies/` (the supply, delay-line and stage studies), `liberty/` and `report/`. `kerrow/decks/` holds the SPICE deck templates, `designs/` the Verilog of the mapping test and the
bundled-data stage (its source `stage.toml`, the generated `stage.v` and `stage.sp`, and the sizing
table), `sta/` the OpenSTA script of the stage,
`lib/` the committed Liberty sample (`lib/ci/` the tt library with CI's sample of sigma tables),
`reports/` the short reports (each names the run that made it: accuracy, refinement, sigma, supply,
pulse, stage, runtime and the second review's cases),
`signoff/` the sign-off configuration with the locked limits and the pending list, `doc/specification.rst`
the specification's items and bounds, `doc/design_review.rst` the design review's findings and what
covers each, and `tests/` the tests with `cases/` (inputs the project
writes) and `fixtures/` (files from elsewhere).
