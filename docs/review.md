# Design review: findings and what covers each

The design review of the architecture (one round, before any code) found DR-1 to DR-12. Each row
names the test or run that covers the finding, or, where its part is not built yet, the part of the
plan that will build it and its row in `signoff/pending`.

| # | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | ABC maps nothing onto the six cells alone | `tests/test_mapping.py`: Yosys maps a 4-bit adder (`designs/adder4.v`) with `abc -liberty` onto every library in build/lib and proves it equal to the design; libraries of a21oi_1 and buf_8 alone, or of three cells without an inverter or without a buffer, are refused | built; the mapping needs a buffer as well as inv_1 and nand2_1 (case 3-1 below) |
| DR-2 | pins bound by drain/source slot misread outputs as rails | `tests/test_discovery.py`: every port renamed and every drain swapped with its source, on all eight cells, gives the same binding | built |
| DR-3 | the stage margin mean needs 1-2% path accuracy | the stage study (4.7) with its error-budget table before the Monte Carlo, and the Y3 gate | pending (`spec:stage`); see also the second review's case 1 below |
| DR-4 | the sigma check fails from sampling alone | the control-variate estimator fixed in advance, M6 in CI, the delvto-spread check | pending (`spec:M2`, `spec:M3`) |
| DR-5 | Eq. 2's absolute value drops the sign the chain needs | the Eq. 2 hand test with unequal tpLH and tpHL in both orders; the Y2 chain run | pending (`spec:Y2`, `fault:F2`) |
| DR-6 | CI time was priced from one small cell | `make bench` (CPU seconds by phase of the last build, cost and step error of an arc point per cell, one timed signoff run) and `reports/runtime.md` with `.ci/run`'s wall time on 8 and on 2 cores | built |
| DR-7 | memory grows without limit: `remcirc` frees the circuit, not the plots | `tests/test_ngspice.py`: 1,000 points in one worker hold its resident size flat; `destroy all` after each point in `characterise/delay.py` | built |
| DR-8 | the margin sigma misses from correlated table error and from RSS alone | the path walk with slew variation, OpenSTA's POCV sum beside it, the Y3 sigma gate | pending (`spec:stage`) |
| DR-9 | CI built only tt, so signoff could never pass | `make test` writes all three corners afresh (on the committed axes of `lib/`) and signoff judges each | built |
| DR-10 | one worker's exit breaks the whole process pool | `tests/test_jobs.py`: a worker killed mid-run at -j 1 and -j 4, every other deck completes | built |
| DR-11 | the sigma-as-variance fault could not make its check fail | the deck-hash cache of raw samples, `make sigma`, signoff's faults check with F1 | pending (`spec:M3`, `fault:F1`) |
| DR-12 | Liberty at the lowest study supply would hold no usable load | the supply study at reference points, not as Liberty | pending (`spec:Y1`) |

## Second review (issue 5): cases found by reading the plan

Each case below held for the plan as it stood. The figures come from the short simulations in
`reports/review-cases.md`, which names its run.

| case | what held | rule now in the plan of the part | state |
|---|---|---|---|
| 2-1 | Stage margins too small for the error budget, and hold errors do not cancel. Four maj3_4 carries give D_long 537 ps (rising carry) and 1071 ps (falling); the smallest chain with MS at least 25% of D_long is N = 5, a margin of exactly one stage, so (D_chain + D_long) / MS = 9.0 and the 5% budget leaves 0.56% error per path; a 2.5% error of D_chain alone moves MH by 12.5%, which the xnor2_1 short path does not share | budget setup and hold separately with signed errors (a common error on D_chain - D_long for setup; the errors of D_chain and D_short for hold); raise N and T_c until each budget is at most 5%; Y3 is always gated | not built yet: `review:2-1` |
| 2-2 | Setup yield judged for one data edge: maj3_4's carry-propagate stage gives tpLH 134 ps and tpHL 268 ps, so a chain of N = 5 sized on the rising edge, launched by a rising request against a falling carry, leaves MS = -400 ps | fix the request edge; run both data edges in STA and in each transistor-level sample; size N and gate setup on the slower long-path edge, hold on the faster short-path edge | not built yet: `review:2-2` |
| 2-3 | Input toggles that switch no output draw supply energy that no timing arc's internal_power holds: o2bb2a_2 with A2_N = 1, B1 = B2 = 0 draws 6.9 fJ a cycle of A1_N from VPWR (22% of a switching cycle, X unloaded) while X stays within 3 mV of 0. For maj3_4 with B = C it holds per edge only: about 6.5 fJ drawn on one edge of A returns on the other | for each input and each side state in which no output switches, measure rise and fall supply energy against input slew and write it as the input pin's internal_power with `when` | not built yet: `review:2-3` (with `spec:M8-power`) |
| 2-4 | One deck that always crashes ngspice also failed the innocent decks beside it: the pool's break ended every worker and charged each deck that was running | after a pool breaks, each deck that was marked running is rerun alone in a one-worker pool and only a death there is charged; a deck fails on its second charged death | fixed in `kerrow/jobs.py`; `tests/test_jobs.py` runs a deck that exits every time beside long decks at -j 4, and only that deck fails |

## Cases found while building the three corners

| case | what held | fix or reason for none | covered by |
|---|---|---|---|
| 3-1 | ABC needs a buffer too: a library of a21oi_1 and buf_8 stops on "only 2 cell classes", and one of inv_1, nand2_1, xnor2_1 and maj3_4 crashes ABC (the "status B" of DR-1). A corner that left buf_8 out would fail the mapping test | none needed while buf_8 is written at every corner; the mapping test fails loudly if it is not | `tests/test_mapping.py` (the no-buffer and no-inverter libraries) |
| 3-2 | A build killed by its parent's end leaves its workers running their current deck; a new build in the same run folder had five decks fail when those workers removed its marks | each worker removes only the mark it wrote | `tests/test_jobs.py::test_a_mark_of_another_worker_is_left_in_place` |
| 3-3 | The energy window of a rising output ended with the load still 1% short of its rail; in a scratch tt build before the fix, checked by `kerrow prove power`, that moved 0.009 pJ of a 0.039 pJ rise_power of buf_8 at 0.73 pF into the fall window | the load's missing charge C (vdd - v) is added to the rising edge and what of it the next window draws is taken from there | `kerrow prove power` in make test (energy against a second simulation within 1.15) |
