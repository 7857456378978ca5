# Run time

## This landing's runs

`make lib JOBS=8` on a fresh clone of commit 6a765be (2026-12-20 13:47 to 14:34 UTC, 8 cores) took
2789 s wall (46 min 29 s). A `.ci/run` on another clone shared the machine from 14:10 to 14:31, so the
wall time is longer than the machine alone would give. It wrote the same tables as the run below, to
the printed digit, and left none out. Its workers' CPU seconds:

| phase | worker CPU s |
|---|---|
| nominal build, three corners (`build/lib/phases.json`) | 4771 |
| Monte Carlo library run, seeds 1-100, 800 decks | 4538 |
| Monte Carlo reference run, seeds 1001-1100, 800 decks | 6856 |

`make signoff` on that build took 67 s wall and 160 CPU s, SIGNOFF PASS. `make sample` at commit
ea3be08 then wrote `lib/` and the refinement, accuracy and sigma reports from it. No `make lib` has been
timed on 2 cores. Its 16,165 worker CPU seconds above would take about 2 h 15 min on 2 cores, an
estimate and not a measurement.

`bash .ci/run`, CI=true, each on a fresh clone of commit ec6c071 (2026-12-20 14:39 UTC), the two runs at
once on disjoint cores of this 8-core machine. One ran with the environment that `env -i` leaves with
only PATH, HOME (empty), CI and PDK_ROOT, so with no TERM. The other ran in the session's usual
environment with an empty HOME.

| cores (taskset) | environment | `make test` wall | Monte Carlo, both runs (worker CPU s) | tests | signoff |
|---|---|---|---|---|---|
| 2 (`-c 0,1`) | usual, TERM=xterm | 2277 s (37 min 57 s) | 2405 | 591 passed | SIGNOFF PASS |
| 6 (`-c 2-7`) | `env -i`, no TERM | 976 s (16 min 16 s) | 2419 | 591 passed | SIGNOFF PASS |

On the whole machine alone, `bash .ci/run` in the usual environment on a fresh clone of commit f7aad96
(2026-12-20 15:21 UTC, 8 cores) took 879 s (14 min 39 s) for `make test`, with 591 tests passed and
SIGNOFF PASS. That commit differs from ec6c071 in README, this report, the review table and a test's
comment.

The 2- and 6-core runs are within the 60 minutes that C7 allows on 2 cores. In the run with no TERM every Yosys mapping
of `tests/test_mapping.py` finished, the case with a TMPDIR of over 90 characters among them.

## The main job and its phases at the first LVF landing

`make lib JOBS=8` (nominal build at commit 3b2a1ac, Monte Carlo and sigma steps at b910a2a, which
changes only `.ci/run`; 2026-12-20 08:27 to 09:04 UTC, 8 cores) took 36 min 10 s wall. It wrote the
eight cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 and left none out, then measured every
sigma entry at tt in both Monte Carlo runs. The workers' CPU seconds of the nominal build by phase, as
`make bench` printed them from that build's `build/lib/phases.json`:

| phase | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| max_capacitance search | 23.4 | 23.2 | 24.7 |
| base grid (1813 points) | 184.0 | 218.9 | 201.1 |
| refinement (points run) | 817.2 (11674) | 1247.7 (15504) | 1132.4 (14594) |
| tables on the final axes (points) | 237.9 (3724) | 363.7 (4730) | 374.2 (4498) |
| pin capacitance | 11.3 | 9.1 | 11.4 |
| input-pin internal power | 29.7 | 31.6 | 27.9 |
| leakage | 2.0 | 1.6 | 1.5 |

The nominal phases together took 4975 CPU seconds. Refinement is `make lib`'s alone. CI (`make test`)
measures the tables on the axes of `lib/` without refining them, which costs the max_capacitance,
tables, capacitance, power and leakage rows, about 1360 CPU seconds for the three corners.

The Monte Carlo runs of the same `make lib`, as `kerrow montecarlo` printed them:

| run | seeds | sample decks | entries a sample (all cells) | worker CPU s |
|---|---|---|---|---|
| library | 1-100 | 800 | 592 | 4050 |
| reference | 1001-1100 | 800 | 592, and 429 header-grid points between sigma points | 6436 |

`kerrow sigma` then took 13 s and starts no ngspice.

## One arc point

`make bench` (commit b910a2a with the two test commits after it, 2026-12-20 09:10 UTC, one process, one
ngspice thread) measures eight points a cell at tt, spread over the header's slew index and 0.5, 5 and
50 fF, each point both edges. The step error is the largest change of a delay or slew, as a share of
the M5 bound, when the same points run at 40 steps an output edge instead of 8.

| cell | deck load (s) | CPU ms a point | step error, share of M5 |
|---|---|---|---|
| a21oi_1 | 0.24 | 83.7 | 0.079 |
| o2bb2a_2 | 0.36 | 191.3 | 0.067 |
| mux2i_1 | 0.26 | 106.2 | 0.079 |
| xnor2_1 | 0.26 | 131.3 | 0.051 |
| maj3_4 | 0.37 | 218.7 | 0.076 |
| buf_8 | 0.36 | 305.0 | 0.070 |
| inv_1 | 0.16 | 36.2 | 0.075 |
| nand2_1 | 0.18 | 47.5 | 0.069 |

Discovery of the eight cells took 2.4 CPU s and one signoff run 186.5 CPU s (SIGNOFF PASS, with the F1
fault planted in a copy). The previous landing's `make bench` gave 70.0 ms a point on a21oi_1 and 212.5
on buf_8 for the same points; this landing changed no step of a nominal point, and the cause of the
difference was not looked into. The 10 ms target is not met. Several slews in one transient were not
tried.

## One Monte Carlo sample

The same `make bench` ran one sample deck a cell at seed 1, every arc state at its 16 sigma-grid
points, both edges, without the cache:

| cell | entries | CPU s | ms an entry |
|---|---|---|---|
| a21oi_1 | 80 | 1.72 | 21.5 |
| o2bb2a_2 | 192 | 20.47 | 106.6 |
| mux2i_1 | 96 | 4.99 | 52.0 |
| xnor2_1 | 64 | 3.85 | 60.2 |
| maj3_4 | 96 | 13.59 | 141.6 |
| buf_8 | 16 | 3.69 | 230.6 |
| inv_1 | 16 | 0.63 | 39.4 |
| nand2_1 | 32 | 1.19 | 37.2 |

A sample entry costs less than a nominal point because its window and step come from the nominal
tables at that point, so no run is widened or repeated. One sample of every entry of the eight cells
costs about 50 CPU s; CI's fixed sample (one arc state of each cell, every state of a21oi_1 and
nand2_1) about 12 s.

## CI at the first LVF landing

`bash .ci/run` with CI=true and an empty HOME, each on a fresh clone of commit 8d63705 (2026-12-20,
09:12 UTC), the two runs at once on disjoint cores of this 8-core machine:

| cores (taskset) | `.ci/run` wall (`make test`) | Monte Carlo, both runs (worker CPU s) | tests | signoff |
|---|---|---|---|---|
| 2 (`-c 0,1`) | 41 min 47 s | 2633 | 539 passed | SIGNOFF PASS |
| 6 (`-c 2-7`) | 17 min 41 s | 2663 | 539 passed | SIGNOFF PASS |

CI's sample of sigma entries is the larger part of the 2-core run: its two Monte Carlo runs took 2633
worker CPU seconds, about 22 minutes of the two cores. Both runs are within the 60 minutes that C7 allows on 2 cores. In both, signoff's
rebuilt check found `lib/ci/` equal to the tables CI wrote, and its faults check caught F1.
