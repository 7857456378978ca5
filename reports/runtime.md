# Run time

The committed library's `make lib` figures come from commit 7605ccc and the last 2-core CI figures from
`.ci/run` at commit 17a90b7, each on a fresh clone. The tables of `lib/` were last measured, and their
axes refined at the centres of final cells, by `make tables TABLES_SAMPLE=committed` at commit 682a9fa.
The loop of six rounds with final centres has been priced and run once, at commit 96b02e8, and that run
was stopped past its budget. The later sections keep the figures of earlier landings, each with its run.

CI (`.ci/run`, which calls `make test`) may take 60 minutes on 2 cores. Of these, the nominal tables,
the sigma sample's two Monte Carlo runs, the tests and signoff may take 32, and the supply, pulse and
stage studies share the rest. `make lib` may take 100 minutes on 8 cores. The worker CPU seconds below
are those that the build (`build/lib/phases.json`) and the Monte Carlo runs
(`build/lib/montecarlo.tt_025C_1v80.json`) record. The pool's workers are forked from a server and are
not children that `time` can count, so a step's CPU seconds on 2 cores are read from the busy time of
cores 0 and 1 in `/proc/stat`.

## The step ceiling of three M5 bounds

`make tables TABLES_SAMPLE=committed JOBS=7` on a fresh clone of commit 682a9fa (2026-12-21 21:37:01 to
22:16:38 UTC, `taskset -c 1-7`) took 2377 s (39 min 37 s). The tables phase of the nominal build took
183, 195 and 165 worker CPU seconds at tt, ss and ff (5,113, 2,907 and 2,946 grid points). The Monte
Carlo sample ran two rounds on the committed axes in 900 library and 900 reference decks (7,516 and
7,600 worker CPU seconds, none failed), and measured a21oi_1 afresh at tt on its grown NLDM axes in 41.

Where the ceiling's second term binds, a run takes more steps. On CI's plans of commit 7551182, one
library sample deck at seed 1 took 10.47 CPU seconds for inv_1 against 8.62 with the slew's eighth
alone, 2.06 against 2.02 for maj3_4 and 0.58 for xnor2_1 either way (a scratch run on one core).

`.ci/run` on a fresh clone of commit 17a90b7 (22:19:21 to 22:41:33 UTC, `taskset -c 0,1`, under `env
-i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1332 s (22 min 12 s), with 1058 tests
passed and SIGNOFF PASS. Nothing else ran: cores 2 to 7 were busy for at most 8 s. At commit 310121f
another CI shared the machine for its first 908 s, so the two columns differ in load as well as in code.

| step | wall s | at 310121f |
|---|---|---|
| venv | 23 | 31 |
| discover and its proof | 3 | 5 |
| nominal tables | 337 | 502 |
| montecarlo | 603 | 748 |
| sigma | 4 | 7 |
| unit tests | 98 | 117 |
| prove power | 152 | 148 |
| prove sigma, prove sensitivity | 3 | 2 |
| supply study | 12 | 13 |
| pulse study | 25 | 24 |
| stage study | 27 | 28 |
| signoff | 41 | 41 |
| reports | 4 | 4 |
| all | 1332 | 1670 |

Everything but the three studies took 1268 s of its 32 minutes, and the studies 64 s of their 8.

## Final centres on the committed axes

`make tables TABLES_SAMPLE=committed JOBS=7` on a fresh clone of commit 0c8e735 (2026-12-21 18:09:25 to
19:29:39 UTC, 8 cores) took 4814 s (80 min 14 s). The nominal tables of the three corners came first.
The Monte Carlo sample then ran four rounds, three that added points and one that added none, in 4,200
sample decks (library run 12,121 and reference run 18,071 worker CPU seconds, none failed), and measured
a21oi_1, inv_1, maj3_4, nand2_1 and o2bb2a_2 afresh at tt on their grown NLDM axes in 504 worker CPU
seconds. The plan priced the centres of final cells at about 5,100 CPU seconds of the reference run.
Here the reference run took 18,071, of which its base points took 2,358 in the committed sample at
commit f957551, so the centres and the rows and columns they added took about 15,700.

The grown axes raised the cost of CI's sample. `.ci/run` on a fresh clone of commit 7bc2ad4 (19:40:48 to
20:18:31 UTC, `taskset -c 0,1`) took 2263 s with SIGNOFF PASS, and everything but the studies took 2139
s, past its 1920. Its two Monte Carlo runs took 1142 s. Cores 2 to 7 ran the same commit's CI for its
first 1004 s, and a 42 s pytest run shared cores 0 and 1 while its unit tests or prove power ran. In
that 6-core run, a21oi_1's A1 state took 461.5 + 46.6 of the two runs' 2,234 worker CPU seconds, so it
left CI's sample, and `kerrow prove sensitivity` now takes inv_1's cell_fall.

`.ci/run` on a fresh clone of commit 310121f (20:20:31 to 20:48:21 UTC, `taskset -c 0,1`, under `env -i`
with only PATH, an empty HOME, CI=true and PDK_ROOT) then took 1670 s (27 min 50 s), with 1036 tests
passed and SIGNOFF PASS. For its first 908 s cores 2 to 7 ran the same commit's CI (908 s, also SIGNOFF
PASS). Cores 0 and 1 were busy for 1584 and 1562 s.

| step | wall s | at 7bc2ad4 | at c24d778 |
|---|---|---|---|
| venv | 31 | 36 | 34 |
| discover and its proof | 5 | 6 | 6 |
| nominal tables | 502 | 480 | 509 |
| montecarlo | 748 | 1142 | 491 |
| sigma | 7 | 8 | 6 |
| unit tests | 117 | 146 | 148 |
| prove power | 148 | 246 | 259 |
| prove sigma, prove sensitivity | 2 | 6 | 4 |
| supply study | 13 | 24 | 26 |
| pulse study | 24 | 54 | 60 |
| stage study | 28 | 46 | 97 |
| signoff | 41 | 62 | 83 |
| reports | 4 | 7 | 10 |
| all | 1670 | 2263 | 1733 |

Everything but the three studies took 1605 s of its 32 minutes, and the studies 65 s of their 8. The
same steps ran faster here than at 7bc2ad4 where nothing changed them (prove power, signoff, the
studies), by up to a half, so a step's wall time on cores 0 and 1 also follows the load on the other
cores. CI's library run measured 1,330 points of inv_1 (delay 8 by 8 and transition 38 by 35), 47 of
maj3_4 and 30 of xnor2_1, in 1,342 worker CPU seconds, and its reference run 16 base points of each in
141.

## CI at the energy-window repair

`bash .ci/run` on a fresh clone of commit c24d778 (2026-12-21 16:52:39 to 17:21:32 UTC, `taskset -c 0,1`,
under `env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1733 s (28 min 53 s) for `make
test`, with 1022 tests passed and SIGNOFF PASS. For its first 808 s, cores 2 to 7 ran the same commit's CI
on a second clone (808 s on 6 cores, also SIGNOFF PASS). Cores 0 and 1 were busy for 1608 and 1571 s. The
steps, read off the run's timestamped output:

| step | wall s | at 21bd442 |
|---|---|---|
| venv | 34 | 33 |
| discover and its proof | 6 | 5 |
| nominal tables | 509 | 429 |
| montecarlo | 491 | 472 |
| sigma | 6 | 2 |
| unit tests | 148 | 91 |
| prove power | 259 | 72 |
| prove sigma, prove sensitivity | 4 | 3 |
| supply study | 26 | 17 |
| pulse study | 60 | 46 |
| stage study | 97 | 58 |
| signoff | 83 | 62 |
| reports | 10 | 6 |
| all | 1733 | 1296 |

Everything but the three studies took 1550 s of its 32 minutes, and the studies 183 s of their 8.
`kerrow prove power` now also judges each internal_power table at its first grid point, with a run of
20 default_max_transition after each edge at a step ceiling of 5 ps: 1017 checks over the three
corners, against 639 before, and most of its 187 s more. The edges whose supply still draws when the
output has settled are run again for their charge. On 6 cores, the nominal tables of `kerrow build
--axes-from lib` took 826 worker CPU seconds over the three corners in the CI of commit f1960c0,
before that change, and 728 with it (a scratch copy of the tree that became commit f957551), each
beside other runs, so the 80 s more of the nominal tables here are not those reruns' alone.

`make tables TABLES_SAMPLE=committed JOBS=6` on a fresh clone of commit f957551 (cores 2 to 7, 16:26 to
16:50 UTC) wrote `lib/` in 1452 s: the nominal tables at three corners, both Monte Carlo runs of every
arc state on the committed sigma axes (library run 5073, reference run 2358 worker CPU seconds, 1600
decks) and the sigma step. `make power` on that build took 85 s.

## The main job

`make lib JOBS=8` on a fresh clone of commit 7605ccc (2026-12-20 23:29:28 to 2026-12-21 00:25:40 UTC, 8
cores, the machine alone) took 3372 s wall (56 min 12 s), the supply study on every arc included. It
wrote the eight cells at the three corners and left none out. As at the transition-sigma landing, the
sigma step left out the transition sigma of mux2i_1 and xnor2_1 (1.64 and 1.12 of M6's bound between
sigma points), and M6 passed on every written entry. The phases, from the files each step wrote:

| phase | wall | worker CPU s |
|---|---|---|
| venv, discovery and its proof | about 1 min | |
| nominal build, three corners, grids refined | 12 min 34 s (to 23:42:54) | 4511 |
| Monte Carlo, both runs, all rounds | 41 min 15 s (to 00:24:09) | 19391 (library 6659, reference 12732) |
| `kerrow sigma`, `prove sigma`, `prove sensitivity` | about 40 s | |
| supply study, every arc | 52 s | 373 |

Each run measured the same sample decks as at the transition-sigma landing (2900 and 2800, none
failed), and the written tables are the same to the printed digit. Only the run lines differ. The
Monte Carlo runs took 2154 worker CPU seconds fewer than there, with the same decks and the machine alone
both times. `make signoff` on this build then took 96 s wall and passed every check, and `make sample`
wrote `lib/` and the refinement, accuracy, sigma and supply reports from it.

## The price of the final cells, before the main job

Before the `make lib` of commit 96b02e8, the reference run's new measurements were priced from the
sigma axes of the committed `lib/kerrow__tt_025C_1v80.lib` (commit 3c0a30b) and each cell's library-run
CPU seconds an entry at `make lib` of commit 7605ccc (its library CPU seconds over the entries its
axes hold). A final cell is one bounded by an interval whose NLDM axis holds no point inside, and its
centre is measured once for every state of the arc.

| cell | CPU s an entry | final-cell centres, times states | CPU s |
|---|---|---|---|
| a21oi_1 | 1.97 | 334 | 659 |
| o2bb2a_2 | 4.69 | 186 | 872 |
| mux2i_1 | 6.42 | 50 | 321 |
| xnor2_1 | 6.38 | 20 | 128 |
| maj3_4 | 7.72 | 154 | 1189 |
| buf_8 | 9.40 | 18 | 169 |
| inv_1 | 1.55 | 117 | 182 |
| nand2_1 | 1.88 | 158 | 296 |
| all | | 1037 | 3816 |

The committed file holds no transition sigma for mux2i_1 and xnor2_1, so their rows count the delay
axes alone. Their transition axes held 338 and 161 points in `make lib` at 7605ccc, which bounds their
centres at about 2,200 and 1,000 CPU seconds more. The centres thus cost the reference run about 4,000
to 7,000 worker CPU seconds, 8 to 15 minutes on 8 cores. A centre that misses adds a row and a column
at every state of its arc to both runs, about 70 CPU seconds on inv_1 (23 entries) and about 540 on
maj3_4's carry transition. With the rounds that reopen a kind that still misses (at most the cost of
its first three rounds again), the whole job was expected to take 75 to 95 minutes of its 100.

## The main job with final centres, stopped

`make lib JOBS=8` on a fresh clone of commit 96b02e8 (2026-12-21 05:43:35 UTC, 8 cores, the machine
alone but for short test runs on one core, and from 07:29 the replay below on three) was stopped at 07:36:57, after 113 minutes, in its third
growth of the NLDM axes. It had not reached the sigma step, so it wrote no library. Its phases, from
the times and CPU seconds of the sample decks it left in the cache:

| phase | wall | worker CPU s |
|---|---|---|
| venv, discovery, its proof and the nominal build of three corners | to 05:52:02 | |
| Monte Carlo decks of round 1: every arc state at its 4x4 base points, and the reference run at the first round's 33 midpoints | 05:52:02 to 06:08:25 | 8053 (1600 decks) |
| decks of round 2 | 06:08:45 to 06:26:39 | 8656 (1600 decks) |
| judging round 2, and seven cells measured afresh on their grown NLDM axes | to 06:28:15 | |
| decks of round 3 | 06:28:15 to 07:01:28 | 16148 (1400 decks) |
| judging round 3, and six cells measured afresh on their grown NLDM axes | 07:01:28, stopped at 07:36:57 | |

The rounds, replayed from the cached decks with the same code: in round 1, 22 of the 22 arcs added
121 points to their sigma axes. In round 2, 18 arcs added 212 points, 70 centres of final cells
missed by more than half of M6's bound (counted per kind), and their coordinates added 84 points to
the NLDM axes of 15 arcs. By then the reference run had measured 464 centres of final cells. The three
rounds' decks took 32,857 worker CPU seconds, 1.7 times what all rounds of the three-round loop took
at commit 7605ccc (19,391), with three of the six adding rounds and the judging round still to come.

The last growth stalled on a fault, since mended in commit 46626f5. A final cell bounded by a final
slew interval and a load interval that held an NLDM point took the printed arithmetic middle of that
load interval, which sat 1.5e-13 pF from the NLDM point already there (inv_1: 0.00586558554 beside
0.005865585539851699). The nominal run at the next load guessed its window by a line through the two
nearest loads, 1.5e-13 pF apart, and the tables jobs of inv_1, nand2_1 and three states of a21oi_1
ran for 35 minutes before the job was stopped. A final cell's centre now takes the NLDM point nearest
the middle of an interval that holds one, and a point that would join an NLDM axis within a millionth
of one already there fails the round. Six such twins stood on the axes after the round-3 growth; none
after round 2. The rounds and CPU seconds above stand as measured: the twins joined the axes only with round 3's
judging, and before it the fault moved some centres by about 1e-13 pF.

With that fault mended, the same clone resumed `make montecarlo SAMPLE=all` from its cache at commit
46626f5 (07:37:31 UTC, eight workers, on cores 2 to 7 from 07:42), and was stopped at 08:49 in its
round-4 decks. Its round-3 growth measured seven cells afresh in about 1.5 minutes (08:25:03 to 08:26:29),
where the faulty run had stalled. Replayed from its cache, the rounds went:

| round | arcs that added sigma points | points added | final centres that missed | NLDM points added (arcs) | worst transition miss, share of the bound |
|---|---|---|---|---|---|
| 1 | 22 of 22 | 121 | 0 | 0 | 8.33 |
| 2 | 18 | 156 | 65 | 43 (15) | 6.46 |
| 3 | 12 | 112 | 68 | 66 (12) | 3.39 |

By round 3 the reference run had measured 1574 centres of final cells. Its round-3 decks took 11,625
worker CPU seconds (1400 decks, 07:53:09 to 08:25:03 on six cores). Round 3 still added points to 12
arcs, and the transition sigma still missed by up to 3.39 of the bound, with three adding rounds and
the judging round to come. An estimate from these rounds puts a whole `make lib` of this loop at about
130 to 140 minutes on 8 cores: about 70 minutes to the end of round 3 (the nominal build, rounds 1 and 2
as the first run took them, and round 3's CPU seconds over eight workers), and 60 to 70 more for three
rounds that shrink and the judging round.

## The main job at the transition-sigma landing

`make lib JOBS=8` on a fresh clone of commit ded60c0 (2026-12-20 20:11:00 to 21:10:43 UTC, 8 cores, the
machine alone) took 3583 s wall (59 min 43 s). It wrote the eight cells at the three corners and left
none out. The sigma step left out the transition sigma of mux2i_1 and xnor2_1, which still miss M6
between sigma points after three rounds of refinement (`signoff/pending`).

| phase | wall | worker CPU s |
|---|---|---|
| venv, discovery and its proof | about 1 min | |
| nominal build, three corners, grids refined | 12 min 20 s (to 20:24:21) | 4664 |
| Monte Carlo, round 0: every arc state at its 4x4 base points, and the first round's 33 midpoints in the reference run | about 24 min | |
| Monte Carlo, rounds 1 to 3 and the check round | about 22 min (to 21:10:07) | |
| Monte Carlo, both runs, all rounds | 45 min 46 s | 21545 (library 8135, reference 13410) |
| `kerrow sigma`, `prove sigma`, `prove sensitivity` | 36 s | |

The library run measured 2900 sample decks and the reference run 2800, with no deck failed. Per cell
(`reports/sigma.md` gives the points each cell's axes gained):

| cell | library CPU s | reference CPU s | both |
|---|---|---|---|
| a21oi_1 | 1152 | 1564 | 2716 |
| o2bb2a_2 | 2178 | 3791 | 5968 |
| mux2i_1 | 1389 | 2213 | 3602 |
| xnor2_1 | 657 | 1323 | 1980 |
| maj3_4 | 1857 | 3075 | 4932 |
| buf_8 | 272 | 575 | 846 |
| inv_1 | 244 | 306 | 550 |
| nand2_1 | 386 | 564 | 950 |
| all | 8135 | 13410 | 21545 |

The first round's check of every arc state at the header grid's other 33 points costs the most: the
reference run's round 0 measures 49 points a state where the library run measures 16. Of the 26,209
worker CPU seconds, 91% of the 8 cores' 3583 s, the Monte Carlo runs took 82%. `make signoff` on this
build took 102 s wall and 200 CPU s. Its rebuilt check failed only for the tt library, since `lib/`
still held the previous build's sigma tables; every other check passed, and its faults check caught
F1. `make sample` then wrote `lib/` and the refinement, accuracy and sigma reports from it.

## CI at the sigma loop's repairs

`bash .ci/run` on a fresh clone of commit b0ac002 (2026-12-21 07:42:18 to 08:01:40 UTC, `taskset -c 0,1`,
under `env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1162 s (19 min 22 s) for `make
test`, with 855 tests passed and SIGNOFF PASS. Cores 2 to 7 meanwhile ran the resumed Monte Carlo of the
six-round loop, eight workers on six cores. Cores 0 and 1 were busy for 1053 and 1065 s. This host ran the
same decks much faster than the one of commit a9b0ddf below (3437 CPU s there), so the two runs are not
compared step by step. The steps, read off the run's timestamped output:

| step | wall s |
|---|---|
| venv | 31 |
| discover and its proof | 6 |
| nominal tables | 405 |
| montecarlo | 409 |
| sigma | 3 |
| unit tests | 110 |
| prove power | 79 |
| prove sigma, prove sensitivity | 3 |
| supply study | 18 |
| pulse study | 32 |
| signoff | 58 |
| reports | 8 |
| all | 1162 |

Everything but the two studies took 1112 s of its 32 minutes. The four test files of the sigma loop and
its report (`tests/test_sigma_grid.py`, `tests/test_lvf.py`, `tests/test_sigma_proof.py`,
`tests/test_sigma_report.py`) take 3.8 s together on cores 0 and 1, the slowest test 0.39 s. CI's sample
is unchanged, since `lib/` is.

## CI on 2 cores

`bash .ci/run` on a fresh clone of commit a9b0ddf (2026-12-21 01:32 to 02:03 UTC, `taskset -c 0,1`, under
`env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1869 s (31 min 9 s) for `make test`:
821 tests passed, `kerrow prove sigma` passed on CI's sample, the supply study fitted every arc edge of
its sample, the delay-line study ran its nine chains, and signoff ended with SIGNOFF PASS, its faults
check catching F1 and F2. Cores 2 to 7 meanwhile ran the delay-line study twice (about 40 s each) and
short test files in other clones. The steps, read off the run's output and the busy time of cores 0
and 1:

| step | wall s | CPU s (cores 0 and 1) |
|---|---|---|
| venv | 47 | 47 |
| discover | 4 | 4 |
| prove discovery | 3 | 3 |
| nominal tables | 611 | 1204 |
| montecarlo | 717 | 1424 |
| sigma | 6 | 5 |
| unit tests | 146 | 147 |
| prove power | 109 | 211 |
| prove sigma | 1 | 1 |
| prove sensitivity | 2 | 3 |
| supply study | 30 | 53 |
| pulse study | 71 | 135 |
| signoff | 110 | 190 |
| report accuracy | 8 | 8 |
| report sigma | 4 | 3 |
| all, from the first line | 1869 | 3437 |

The part that section 6 of the plan gives 32 minutes (everything but the two studies) took 1768 s (29
min 28 s). The supply study, which may take 3, took 30 s, and the delay-line study, which may take 2,
took 71 s. Against the run at commit d8ad71b below, the Monte Carlo step took 91 s more on the same
decks, the unit tests 38 s more (tests/test_pulse.py takes about 10 s of it), and signoff 32 s more,
of which its faults check spent 36 s on F1 and F2 together.

## CI at the stage landing

`bash .ci/run` on a fresh clone of commit 21bd442 (2026-12-21 10:11:57 to 10:33:33 UTC, `taskset -c 0,1`,
under `env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1296 s (21 min 36 s) for `make
test`, with 1008 tests passed and SIGNOFF PASS. Cores 2 to 7 meanwhile ran the same commit's CI on a
second clone (641 s on 6 cores, also SIGNOFF PASS). Cores 0 and 1 were busy for 1190 and 1195 s. The steps,
read off the run's timestamped output:

| step | wall s |
|---|---|
| venv | 33 |
| discover and its proof | 5 |
| nominal tables | 429 |
| montecarlo | 472 |
| sigma | 2 |
| unit tests | 91 |
| prove power | 72 |
| prove sigma, prove sensitivity | 3 |
| supply study | 17 |
| pulse study | 46 |
| stage study | 58 |
| signoff | 62 |
| reports | 6 |
| all | 1296 |

Everything but the three studies took 1175 s of its 32 minutes. Both runs gave the same error budget to
the printed digit (setup +3.25%, hold -4.94%).

## The stage study

In the 2-core CI run above, `kerrow study stage` took 58 s wall, of which the study counted 54 s, against
the 3 minutes that section 6 of the plan gives this part. In the 6-core run its pool ran 28 jobs for 89
worker CPU seconds: the stage at each corner (11.5, 12.1 and 15.0 CPU s at tt, ss and ff, with the chain
once and the logic twice), at tt the stage at a quarter of the step and a tenth of reltol, and the run
with every edge one cycle after the opposite one, and 23 direct single-cell runs of the timed arcs.
OpenSTA ran once a corner. The unit tests of the stage (`tests/test_stage_walk.py`,
`tests/test_sta_report.py`, `tests/test_stage_study.py`, 140 tests) took 3.7 s together on cores 0 and 1
at commit 022d3c1.

`kerrow study stage --size -j 6` on cores 2 to 7 (commit 9c96f3a, the libraries of a CI build) tried N =
1 to 5, one stage study at tt each, and took 2 min 10 s (09:53:15 to 09:55:25 UTC, when it wrote
`designs/stage_sizing.json`). It runs only when the design is sized again.

## The delay-line study

In the 2-core CI run of commit a9b0ddf below, `kerrow study pulse` took 71 s wall and 135 CPU s of cores 0 and 1. Its
pool ran nine jobs in 65 s: at each of the three corners a 20-stage chain of maj3_4 with the widening
pulse, one with the narrowing pulse, and the two-stage chain of the second simulation. The widening
chains run first, since they are the longest. The rest of the step reads the eight cells' views and
the three libraries and finds each candidate's operating point.

On cores 2 to 7 (`-j 6`, a fresh clone of commit a9b0ddf, 2026-12-21 01:33 UTC), the run that wrote
`reports/pulse.md` took 26 s in its pool and 36 s wall in all. In scratch runs on one core, a 20-stage
chain took 12 to 16 s with chain.sp's settings and about twice that with trtol=1 at eight steps an
edge (design review case 9-3).

## CI at the supply study landing

`bash .ci/run` on a fresh clone of commit d8ad71b (2026-12-20 23:01 to 23:28 UTC, `taskset -c 0,1`, under
`env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT) took 1669 s (27 min 49 s) for `make test`:
750 tests passed, `kerrow prove sigma` passed on CI's sample, the supply study fitted every arc edge of
its sample, and signoff ended with SIGNOFF PASS. Cores 2 to 7 meanwhile ran a tt build and the supply
study on every arc in another clone. The steps, read off the run's output and the busy time of cores 0
and 1:

| step | wall s | CPU s (cores 0 and 1) |
|---|---|---|
| venv | 54 | 51 |
| discover | 4 | 4 |
| prove discovery | 4 | 5 |
| nominal tables | 646 | 1270 |
| montecarlo | 626 | 1243 |
| sigma | 4 | 3 |
| unit tests | 108 | 105 |
| prove power | 100 | 194 |
| prove sigma | 3 | 2 |
| prove sensitivity | 3 | 3 |
| supply study | 30 | 56 |
| signoff | 78 | 127 |
| report accuracy | 7 | 7 |
| report sigma | 3 | 2 |
| all, from the first line | 1670 | 3072 |

The part that section 6 of the plan gives 32 minutes (everything but the supply study) took 1640 s (27
min 20 s), and the supply study, which may take 3, took 30 s. Its pool ran 18 jobs, each one arc state
at one temperature over the six supplies, in 26 s.

## The supply study

CI's sample (inv_1 A to Y, nand2_1 A to Y and maj3_4 C to X, both edges, nine fit and nine playback
points each, and the six device sweeps) took 30 s wall and 56 CPU s of `.ci/run` on 2 cores at commit
d8ad71b, as above.

In `make lib` at commit 7605ccc (8 cores, the machine alone) the study on every arc took 52 s wall and
373 worker CPU s, 1.5% of that run's wall time.

The study on every arc, `make study STUDY=all JOBS=6` on a fresh clone of commit d8ad71b (2026-12-20 23:02
UTC, `taskset -c 2-7`, beside the 2-core CI run), took 82 s wall. Its pool ran 93 jobs in 77 s and its
workers recorded 415 CPU s. The tt library it read was built first on the committed axes of `lib/`
(78 s). Most of a job's time goes to the pin-capacitance decks and to loading the decks of each of the
six supplies: in a scratch run of maj3_4 at -55 C on one core, an arc deck loaded in 0.21 s and one
pin-capacitance deck, loaded and run, took 0.67 s at 1.80 V and 0.76 s at 1.00 V.

## CI at the transition-sigma landing

`bash .ci/run` on a fresh clone of commit 213cfb1 (2026-12-20 21:15 to 21:42 UTC, `taskset -c 0,1`, under
`env -i` with only PATH, an empty HOME, CI=true and PDK_ROOT, so with no TERM) took 1625 s (27 min 5 s)
for `make test`: 653 tests passed, `kerrow prove sigma` passed on CI's sample, and signoff ended with
SIGNOFF PASS (its rebuilt check found `lib/` equal to what CI wrote, and its faults check caught F1).
A second `.ci/run` of the same commit ran at the same time on cores 2 to 7 in the session's environment
and took 846 s (14 min 6 s), with the same results. The steps of the 2-core run, read off its output
and the busy time of cores 0 and 1:

| step | wall s | CPU s (cores 0 and 1) |
|---|---|---|
| venv | 54 | 55 |
| discover | 4 | 3 |
| prove discovery | 4 | 4 |
| nominal tables | 694 | 1355 |
| montecarlo | 571 | 1136 |
| sigma | 4 | 4 |
| unit tests | 118 | 116 |
| prove power | 103 | 199 |
| prove sigma | 1 | 1 |
| prove sensitivity | 2 | 3 |
| signoff | 60 | 96 |
| report accuracy | 6 | 6 |
| report sigma | 3 | 2 |
| all, from the first line | 1625 | 2981 |

The Monte Carlo workers recorded 1127 CPU s (library run 851, reference run 276), about half of the
2344 at commit c627353. By cell of CI's sample, both runs: inv_1 169, a21oi_1 245 (its A1 to Y state),
maj3_4 546 (the carry state), xnor2_1 166 (the sum state, delay sigma only, since its transition
sigma is left out). The nominal tables' workers recorded 1340 CPU s.

The slowest tests, from `pytest --durations=20` run again on the same clone and cores right after
(653 passed in 140 s):

| s | test |
|---|---|
| 22.35s | `tests/test_unseen.py::test_unseen_point_within_m5[a21oi_1_B1_Y_cell_fall]` (call) |
| 10.60s | `tests/test_jobs.py::test_deck_that_always_kills_its_worker_fails_alone` (call) |
| 10.17s | `tests/test_ngspice.py::test_reduced_include_set_equals_section_lib_line` (call) |
| 10.07s | `tests/test_mapping.py::test_long_tmpdir_left_to_yosys_stalls_after_abc` (call) |
| 5.04s | `tests/test_lvf.py::test_make_sigma_again_starts_no_ngspice_and_writes_the_same_file` (call) |
| 4.27s | `tests/test_ngspice.py::test_thousand_points_keep_resident_size_flat` (call) |
| 4.25s | `tests/test_characterise.py::test_build_leaves_out_a_failing_cell_and_writes_the_rest` (call) |
| 3.64s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[3]` (call) |
| 3.40s | `tests/test_jobs.py::test_worker_killed_mid_run_fails_no_deck[1]` (call) |
| 3.16s | `tests/test_power_proof.py::test_hand_cell_gives_the_figures_of_its_elements` (call) |
| 2.66s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[2]` (call) |
| 2.31s | `tests/test_fault_patches.py::test_sigma_as_variance_writes_the_square` (call) |
| 2.14s | `tests/test_proof.py::test_eight_cells_match_the_kit` (call) |
| 2.09s | `tests/test_proof.py::test_changed_function_is_printed` (setup) |
| 2.03s | `tests/test_jobs.py::test_worker_killed_mid_run_fails_no_deck[4]` (call) |
| 2.01s | `tests/test_tools.py::test_run_ending_just_inside_its_wait_is_unchanged` (call) |
| 1.96s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[1]` (call) |
| 1.94s | `tests/test_discovery.py::test_eight_cells_discovered` (setup) |
| 1.85s | `tests/test_power_proof.py::test_inv_1_misses_are_printed_with_their_ratios` (call) |
| 1.52s | `tests/test_tools.py::test_group_that_ignores_term_is_killed` (call) |

None of them rebuilds what `make tables` built. The slowest loads the kit's whole model section by
its `.lib` line for an independent run of an unseen point, two more load the whole section or run a
thousand points on purpose, and the pool's crash tests wait for killed workers.

What one more arc state would add to CI's two Monte Carlo runs, estimated from `make lib`'s cost of an
entry per cell at ded60c0: the library run measures every point of the state's committed axes (both
kinds), the reference run its 16 base points.

| cell | arc | states | points a state | estimated CPU s a state, both runs |
|---|---|---|---|---|
| a21oi_1 | A1 to Y, negative_unate | 1 | 81 | 253 |
| a21oi_1 | A2 to Y, negative_unate | 1 | 56 | 187 |
| a21oi_1 | B1 to Y, negative_unate | 3 | 99 | 301 |
| buf_8 | A to X, positive_unate | 1 | 30 | 418 |
| inv_1 | A to Y, negative_unate | 1 | 132 | 269 |
| maj3_4 | A to X, positive_unate | 2 | 29 | 378 |
| maj3_4 | B to X, positive_unate | 2 | 34 | 421 |
| maj3_4 | C to X, positive_unate | 2 | 47 | 530 |
| mux2i_1 | A0 to Y, negative_unate | 2 | 70 | 338 |
| mux2i_1 | A1 to Y, negative_unate | 2 | 63 | 310 |
| mux2i_1 | S to Y, negative_unate | 1 | 56 | 282 |
| mux2i_1 | S to Y, positive_unate | 1 | 25 | 158 |
| nand2_1 | A to Y, negative_unate | 1 | 110 | 243 |
| nand2_1 | B to Y, negative_unate | 1 | 90 | 204 |
| o2bb2a_2 | A1_N to X, negative_unate | 3 | 25 | 257 |
| o2bb2a_2 | A2_N to X, negative_unate | 3 | 25 | 257 |
| o2bb2a_2 | B1 to X, positive_unate | 3 | 29 | 283 |
| o2bb2a_2 | B2 to X, positive_unate | 3 | 34 | 315 |
| xnor2_1 | A to Y, negative_unate | 1 | 49 | 267 |
| xnor2_1 | A to Y, positive_unate | 1 | 20 | 148 |
| xnor2_1 | B to Y, negative_unate | 1 | 72 | 361 |
| xnor2_1 | B to Y, positive_unate | 1 | 20 | 148 |
## Paced time steps in the Monte Carlo runs

A sample deck measures each point in a transient whose step ceiling was an eighth of the output edge
from the start of the input ramp to the end of the window. At a slow ramp and a small load most of
those steps fall where the output is quiet: at 1.5 ns and 0.5 fF a sample of maj3_4 took 1082 time
points for its rising edge. The Monte Carlo runs now give the ramp a ceiling of an eighth of its own
length and force fine steps only over the output edge that the nominal tables predict, through the
corners of a PWL source tied to nothing in the cell (`ArcDeck.pace`). A run whose measured edge falls
outside the paced span is run again with the edge it measured. Nominal runs are unchanged.

One sample deck a cell (seed 1, every arc state at its 16 base sigma points, one process, one ngspice
thread) at commit c627353 with and without the change, corners one edge ceiling apart, on cores 6 and
7 at the same time (2026-12-20, 18:20 to 19:00 UTC):

| cell | entries | CPU s unpaced | CPU s paced | largest change, share of the M5 bound |
|---|---|---|---|---|
| a21oi_1 | 80 | 2.31 | 2.11 | 0.105 |
| o2bb2a_2 | 192 | 21.93 | 11.02 | 0.083 |
| mux2i_1 | 96 | 4.27 | 3.89 | 0.107 |
| xnor2_1 | 64 | 4.12 | 2.32 | 0.115 |
| maj3_4 | 96 | 13.98 | 9.78 | 0.100 |
| buf_8 | 16 | 3.08 | 2.01 | 0.052 |
| inv_1 | 16 | 0.43 | 0.42 | 0.095 |
| nand2_1 | 32 | 0.86 | 0.80 | 0.087 |
| all | 592 | 50.98 | 32.35 | 0.115 |

Against runs at forty steps an edge, the paced values stayed within 0.153 of the M5 bound, the same
worst entry as the unpaced ones (an a21oi_1 entry where pacing stays off). Over seeds 1 to 20, inv_1's
sample sigma at 1.5 ns and 0.5 fF moved by at most 0.108 ps. On the first states of inv_1, a21oi_1 and
maj3_4 (16 points each, both edges), corners two edge ceilings apart took 11,036 time points against
13,279 at one and 16,831 unpaced, and stayed within 0.128 of the M5 bound of the forty-step runs; the
library takes corners two ceilings apart. `tests/test_montecarlo.py` holds one paced point to an
unpaced run of the same sample within 0.1 of the M5 bound.

## CI before the transition-sigma landing

The steps of `make test` were run one by one on a fresh clone of commit c627353 (2026-12-20, 18:18 to
19:02 UTC, `taskset -c 0,1`, CI=true, an empty HOME), with `pytest --durations=20` in place of `make
unit`. Other tests ran on cores 0 and 1 for about half an hour of it, from the Monte Carlo step on, so
those wall times are longer than the cores alone would give. The workers' CPU seconds are those the build and
the Monte Carlo runs recorded; the pool's workers are not children that `time` can count.

| step | wall s | CPU s |
|---|---|---|
| venv | 58 | 56 |
| discover, prove discovery | 9 | 9 |
| nominal tables, three corners (`kerrow build --axes-from lib`) | 750 | 1441 (workers) |
| Monte Carlo, CI's sample, both runs | 1359 | 2344 (workers: library 1244, reference 1100) |
| sigma | 11 | 11 |
| unit tests (591 passed) | 166 | 110 (pytest's own process and its direct children) |
| prove power, three corners | 149 | not recorded |
| prove sigma and sensitivity | 7 | 5 |
| signoff run (SIGNOFF PASS) | 117 | 165 |
| reports | 14 | 13 |
| all | 2638 | |

The slowest tests of that run:

| s | test |
|---|---|
| 35.48s | `tests/test_unseen.py::test_unseen_point_within_m5[a21oi_1_B1_Y_cell_fall]` (call) |
| 12.54s | `tests/test_ngspice.py::test_reduced_include_set_equals_section_lib_line` (call) |
| 10.35s | `tests/test_jobs.py::test_deck_that_always_kills_its_worker_fails_alone` (call) |
| 10.06s | `tests/test_mapping.py::test_long_tmpdir_left_to_yosys_stalls_after_abc` (call) |
| 7.91s | `tests/test_lvf.py::test_make_sigma_again_starts_no_ngspice_and_writes_the_same_file` (call) |
| 5.41s | `tests/test_ngspice.py::test_thousand_points_keep_resident_size_flat` (call) |
| 4.23s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[3]` (call) |
| 4.16s | `tests/test_characterise.py::test_build_leaves_out_a_failing_cell_and_writes_the_rest` (call) |
| 3.60s | `tests/test_power_proof.py::test_hand_cell_gives_the_figures_of_its_elements` (call) |
| 3.26s | `tests/test_proof.py::test_eight_cells_match_the_kit` (call) |
| 3.24s | `tests/test_jobs.py::test_worker_killed_mid_run_fails_no_deck[1]` (call) |
| 3.01s | `tests/test_proof.py::test_changed_function_is_printed` (setup) |
| 2.85s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[2]` (call) |
| 2.50s | `tests/test_lib_sample.py::test_the_ci_copy_holds_the_same_tables_and_a_sigma_table_of_each_cell` (call) |
| 2.48s | `tests/test_fault_patches.py::test_sigma_as_variance_writes_the_square` (call) |
| 2.33s | `tests/test_jobs.py::test_worker_killed_mid_run_fails_no_deck[4]` (call) |
| 2.27s | `tests/test_jobs.py::test_deck_whose_worker_dies_some_times[1]` (call) |
| 2.20s | `tests/test_power_proof.py::test_inv_1_misses_are_printed_with_their_ratios` (call) |
| 2.02s | `tests/test_tools.py::test_run_ending_just_inside_its_wait_is_unchanged` (call) |
| 1.75s | `tests/test_discovery.py::test_eight_cells_discovered` (setup) |

## The repairs landing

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
