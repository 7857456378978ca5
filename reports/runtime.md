# Run time

## The main job and its phases

`make lib JOBS=8` at commit 84d3a00 (2026-12-20 05:46 UTC, 8 cores) took 14 min 20 s wall. It wrote the
eight cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 and left none out. The workers' CPU seconds
by phase, as `make bench` printed them from that build's `build/lib/phases.json`:

| phase | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| max_capacitance search | 26.3 | 25.4 | 25.7 |
| base grid (1813 points) | 186.2 | 222.3 | 204.5 |
| refinement (points run) | 810.8 (11674) | 1331.8 (15504) | 1240.4 (14594) |
| tables on the final axes (points) | 231.2 (3724) | 336.9 (4730) | 333.3 (4498) |
| pin capacitance | 12.8 | 10.3 | 11.9 |
| input-pin internal power | 34.2 | 35.6 | 28.8 |
| leakage | 2.0 | 2.1 | 1.5 |

All phases together took 5114 CPU seconds. Refinement is `make lib`'s alone. CI (`make test`) measures
the tables on the axes of `lib/` without refining them, which costs the max_capacitance, tables,
capacitance, power and leakage rows, about 1370 CPU seconds for the three corners.

## One arc point

`make bench` (same commit, one process, one ngspice thread) measures eight points a cell at tt,
spread over the header's slew index and 0.5, 5 and 50 fF, each point both edges. The step error is the
largest change of a delay or slew, as a share of the M5 bound, when the same points run at 40 steps an
output edge instead of 8.

| cell | deck load (s) | CPU ms a point | step error, share of M5 |
|---|---|---|---|
| a21oi_1 | 0.29 | 70.0 | 0.079 |
| o2bb2a_2 | 0.31 | 176.3 | 0.067 |
| mux2i_1 | 0.16 | 82.5 | 0.079 |
| xnor2_1 | 0.20 | 106.2 | 0.051 |
| maj3_4 | 0.17 | 223.7 | 0.076 |
| buf_8 | 0.19 | 212.5 | 0.070 |
| inv_1 | 0.16 | 40.0 | 0.075 |
| nand2_1 | 0.15 | 47.5 | 0.069 |

Discovery of the eight cells took 2.2 CPU s and one signoff run 132.4 CPU s (SIGNOFF PASS).

The first landing's `make bench` (its closing note) gave 101 ms a point on a21oi_1 with the same eight
points, at a step of the shorter of ramp and output slew over 20 and both edges in one transient. This
landing sets the step from the output slew alone, guesses each point from its neighbours at the same
slew, and runs each edge from DC in a transient of its own with reltol 1e-5 and trtol 1 at eight steps
an edge (doc/design_review.rst, cases 3-4 and 3-8): 70 ms. The 10 ms
target is not met. The slow ramps of the slew index hold most of the cost, since their runs are long
and the output edge still needs its fine step. Several slews in one transient were not tried.

## CI

`bash .ci/run` with CI=true and an empty HOME, each on a fresh clone of commit 67a46fb (2026-12-20,
06:09 UTC), the two runs at once on disjoint cores of this 8-core machine:

| cores (taskset) | `make test` | `.ci/run` wall | tests | signoff |
|---|---|---|---|---|
| 2 (`-c 0,1`) | 1046 s | 17 min 26 s | 394 passed | SIGNOFF PASS |
| 6 (`-c 2-7`) | 501 s | 8 min 21 s | 394 passed | SIGNOFF PASS |

Its libraries took 1219 worker CPU seconds (the 6-core run's `build/lib/phases.json`), one signoff run
about 130 CPU seconds, and the tests about 110 s wall. Both runs are well within the 60 minutes
that C7 allows on 2 cores.
