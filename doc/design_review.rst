Design review
=============

Every finding of the design reviews, with its severity, the fix or the reason for none, and the test
or run that covers it. Severity is high where a gate of the specification would fail or pass falsely,
medium where a figure is wrong but no gate moves, and low for cost or convenience. A finding whose
part is not built yet names its row in ``signoff/pending``.

Design review of the plan
-------------------------

The review of the architecture before any code, in one round that looked for failures in ordinary
operation, at limits, errors and mode changes, and against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Yosys cannot map onto a library of the six cells alone: ``synth; abc -liberty`` finds no inverter.
     - high
     - inv_1 and nand2_1 are discovered, characterised and written with the six at every corner.
     - ``tests/test_mapping.py`` maps a 4-bit adder (``designs/adder4.v``) onto every written library and proves it equal to the design.
   * - DR-2
     - Pins bound by drain/source slot misread outputs as rails: a21oi_1 ``X3 VGND B1 Y VNB`` puts Y in an NMOS source slot.
     - high
     - A channel's two terminals are an unordered pair; power, ground and output follow from the device kinds a port touches.
     - ``tests/test_discovery.py``: every port renamed and every drain swapped with its source, on all eight cells, gives the same binding.
   * - DR-3
     - The stage margin mean (Y3, 10%) needs 1-2% path accuracy at the first sizing.
     - high
     - The matched chain is the long path's own cell and state; STA holds the transistor run's vector; the margin's error budget is written before the Monte Carlo.
     - The error budget of ``kerrow study stage`` at the committed N and T_c, gated at 5% in make test (``reports/stage.md``). Not built: the Y3 gate (pending row ``spec:stage``).
   * - DR-4
     - Two honest 100-sample sigmas differ by more than 25% on 1.4-1.5% of entries, so the sigma check (M6) would fail from sampling alone.
     - high
     - One estimator fixed in advance for both runs: the control-variate sigma over each device's drawn delvto.
     - ``kerrow prove sigma`` (M6) in ``make lib`` and CI (tests/test_sigma_proof.py); the estimator exact on a linear model and the delvto-spread check (tests/test_sigma.py); ``kerrow sigma`` fails the build when a spread misses.
   * - DR-5
     - Eq. 2's absolute value drops the sign that the chain needs: a high-going pulse through maj3_4 never dies.
     - medium
     - The narrowing pulse is the one whose leading edge is the slower transition; pulse.py hands the polarity to chain.sp.
     - The Eq. 2 hand tests with tpLH and tpHL in both orders (tests/test_pulse.py); the chains of ``kerrow study pulse`` in ``make lib`` and CI, whose widening pulse lives through all 20 stages at every corner (``reports/pulse.md``).
   * - DR-6
     - CI time was priced from one small cell: about 137 minutes on 2 cores.
     - high
     - Sigma on a 4x4 subgrid, a 4-bit stage, per-point cost cut, and CI measures the tables on the committed axes of ``lib/`` without refining them.
     - ``make bench`` and ``reports/runtime.md`` (``.ci/run`` wall time on 8 and on 2 cores).
   * - DR-7
     - Memory grows without limit: ``remcirc`` frees the circuit, not the plots.
     - high
     - ``destroy all`` after each point, ``remcirc`` after each deck, ``.save`` of measured nodes only.
     - ``tests/test_ngspice.py``: 1,000 points in one worker hold its resident size flat.
   * - DR-8
     - The margin sigma (Y3) misses from correlated table error and from root-sum-square alone.
     - high
     - The control-variate sigma; the path walk adds slew variation to first order; OpenSTA's POCV sum printed beside it.
     - The walk's path sigma beside its root-sum-square and OpenSTA's POCV sigma in ``reports/stage.md`` (tests/test_stage_walk.py: the sigma against a hand calculation). Not built: the Y3 sigma gate (``spec:stage``).
   * - DR-9
     - CI built only tt, so signoff could never pass.
     - high
     - ``make test`` writes all three corners afresh, on the committed axes of ``lib/``.
     - ``signoff run`` in CI judges tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95.
   * - DR-10
     - One worker's exit breaks the whole process pool: with 2 workers and 40 jobs, 35 failed.
     - high
     - A new pool resubmits every deck without a result; only the deck the dead worker had marked is charged.
     - ``tests/test_jobs.py``: a worker killed mid-run at -j 1 and -j 4; every other deck completes.
   * - DR-11
     - The sigma-as-variance fault (F1) could not make its check fail: the copy's library was written before the patch.
     - high
     - The cache holds raw samples; sigma.py and the writer run after it; F1's build is ``make sigma``.
     - Signoff's faults check with F1 (``make sigma``, then ``kerrow prove sigma``); tests/test_cache.py (a changed model, deck, measuring module or seed misses, a changed sigma.py or writer hits); tests/test_fault_patches.py.
   * - DR-12
     - Liberty at the lowest study supply would hold no usable load: at -55 C and 1.00 V the 5 ns slew limit falls below 2 fF.
     - medium
     - The supply study (Y1) runs at reference points, not as Liberty.
     - The reference-point table of ``reports/supply.md``: at 1.00 V and -55 C the FO4 points of the rising arcs take input slews of 0.9 to 7.9 ns.

Review of the changed plan
--------------------------

A fresh review of the plan after the first LVF landing, of the sigma grid's refinement, the CI budget
and the supply, pulse and stage studies.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-13
     - CI does not fit its budget: 41 min 47 s on 2 cores for the part that may take 32 minutes, and refining sigma in CI would add 1,200 to 3,200 CPU s, so that CI with the studies would take 64 to 77 minutes.
     - high
     - Only ``make lib`` refines the sigma axes, and they are committed in ``lib/``. CI re-measures its fixed sample on them. The sample is chosen per cell and state from the measured cost, and its reference run measures the base points only. Monte Carlo runs pace their time steps over the output edge.
     - ``reports/runtime.md``: ``.ci/run`` on 2 cores and the Monte Carlo CPU seconds of CI's sample per cell.
   * - DR-14
     - Sigma refinement with free midpoints has no cap: the transition sigma's knee runs diagonally, so each axis doubles a round (16, 49, 169, 625 points a state).
     - medium
     - A sigma axis takes points only from the arc's own refined NLDM axes, at most three rounds and one that checks. Make lib's Monte Carlo CPU time is measured per cell. A kind that still misses is left out and listed.
     - ``reports/sigma.md`` (points added per cell and kind, CPU seconds per cell); ``reports/runtime.md`` (``make lib``); ``tests/test_sigma_grid.py``.
   * - DR-15
     - Eq. 1 with the output stage's device kind cannot fit a two-stage arc: buf_8's falling arc at -55 C slows about 23x from 1.8 to 1.0 V, where Eq. 1 with the NMOS threshold gives at most 4.3x.
     - high
     - Each stage of an arc is timed at its own output node in the same runs and fitted with its own switching kind; the arc's prediction is the sum of the stages'. The stages are the nodes that switch in the run, so the positive arcs of xnor2_1 and the S arcs of mux2i_1 have two as well, and o2bb2a_2's A1_N and A2_N arcs three.
     - The Stages table of ``reports/supply.md``, which sets each arc's summed stages beside one fit with its output's device alone. At the FO4 reference points, whose slew grows as the supply falls, buf_8's falling arc slows 93.8x at -55 C; its summed stages play back within 19.5% and the nfet alone misses by 98.0%.
   * - DR-16
     - The matched chain's nodes lack the xnor2_1 input that loads each carry node, and a 2% error in D_chain moves the hold margin by 10%.
     - high
     - Every chain node carries the same extra input load as a carry node; the stage is sized from the measured path error, each margin's error budget at most 5% of its mean.
     - The error-budget table of ``reports/stage.md`` and its 5% gate in make test; tests/test_stage_study.py (every chain and carry node carries one maj3_4 C and one xnor2_1 B). Not built: the Y3 gate (``spec:stage``).

Review of the stage plan
------------------------

A review of the stage's plan and its two work orders, made from the specification, the plan and a
measured trial of the stage.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-17
     - The matched chain carried the rising edge while setup is judged on the falling carry, so their table and waveform errors did not cancel: with rising arcs 2% high and falling ones 2% low, MS moved 13.9%.
     - high
     - An inv_1 at the chain's head and tail, so that the chain's maj3_4 carry the falling edge and read cell_fall at the carry's points; the inverters are timed like every other arc.
     - The error budget and C5 of ``kerrow study stage`` in make test (``reports/stage.md``). Not built: Y3 (``spec:stage``).
   * - DR-18
     - The stage's Monte Carlo as first drafted loaded the kit's deck once a sample, 33.5 CPU s a sample.
     - high
     - One load per worker, each draw applied by alter of every delvto, logic and chain as two decks, with a test holding one sample equal to the kit's own draw.
     - Not built: the stage's Monte Carlo (``spec:stage``).
   * - DR-19
     - The Y3 sigma gate is decided by the reference's sampling error: 300 plain samples carry 4.1%.
     - high
     - The reference's sigma is the regression estimate over the delvto it applied, fixed before any comparison; the plain sigma and the resolving power are printed beside the verdict.
     - Not built: the stage's Monte Carlo and Y3 (``spec:stage``).
   * - DR-20
     - 1 - Y underflows to zero at the stage's own hold margin (mu/sigma of 30 to 43).
     - high
     - log_ndtr, Eq. 28 and the joint figure combined in log space, 1 - Y printed as a power of ten.
     - Not built: the yield (``spec:stage``, ``fault:F3``).
   * - DR-21
     - The reference draws from the same sigma_j as the library's estimator, so Y3 cannot see an error in sigma_j.
     - high
     - The sampler's sigma_j for each device kind and size in the stage is held to the kit's own draws within three sampling errors.
     - Not built: the stage's Monte Carlo (``spec:stage``).

Review of the sigma loop and the final cells
--------------------------------------------

Two reviews of the plan after the transition-sigma landing, made from the specification and the plan
alone: one of the refinement loop and CI's budget (DR-27, DR-28), and one of the check of final
intervals (DR-29 to DR-32). The figures of the failing cases are the reviews' own runs; the make lib
figures in the last column are from the run that ``reports/sigma.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-27
     - The loop judges a kind only at the midpoints of its own new intervals, while the sigma step judges the final table at every point the reference run measured. mux2i_1's miss at 1.64 of M6's bound lies at (0.650743 ns, 9.669 fF), a centre that the delay kind's round measured and that no transition round looks at again, so more rounds alone would not add it.
     - high
     - Each round judges each kind's current table at every point the reference run has measured off that kind's axes, from either kind and any round, and a miss adds the coordinates that are not on the axes (both of a centre's). Six rounds may add, and one more only judges, so the loop's last worst per kind is the sigma step's worst between points on the same samples.
     - ``tests/test_sigma_grid.py``: a transition miss at a point measured for the delay kind alone, and a centre whose slew an edge added in the same round, each ending with (0.650743 ns, 9.669 fF) on the transition axes; the round cap at six and one past it. ``tests/test_lvf.py``: the loop's last worst equal to the sigma step's. The make lib that would print both worsts per cell and kind in ``reports/sigma.md`` did not finish (case 10-1).
   * - DR-28
     - CI's sample grows with the committed axes. xnor2_1 B->Y when !A is in the sample and is one of the two states whose transition sigma missed, so its transition axes add 100 to 170 s to CI on 2 cores against 152 s spare at commit a9b0ddf.
     - medium
     - Each make lib that commits new axes prices CI's sample from them in ``reports/runtime.md``, and a first row past 32 minutes is bought back by a measured lever before it lands.
     - Not reached: no make lib has committed new axes (case 10-1), so CI's sample is unchanged.
   * - DR-29
     - A table cell bounded by an interval with no NLDM point inside is never measured, so a sigma knee there goes unseen. On 200 fresh seeds the written inv_1 ocv_sigma_fall_transition missed by 1.50 of the bound at (0.5586 ns, 47.07 fF) and by 2.78 at (0.969 ns, 77.28 fF).
     - high
     - The reference run measures the centre of every such cell and judges it like every measured point. A centre that misses adds both of its coordinates to the kind's sigma axes and to the arc's NLDM axes, whose cells are then measured afresh.
     - ``tests/test_sigma_grid.py``: a knee inside a final cell found at its centre, with the NLDM row and column it adds. The make lib that would name both points against the reference run did not finish (case 10-1); its report section is tested in ``tests/test_sigma_report.py``.
   * - DR-30
     - The linear sigma of Eq. 5 as a screen of those centres is off by as much as its own flag margin: at the product's step inv_1's rise_transition at (1.0754 ns, 21.65 fF) gives 1.437 ps against 1.942 ps by Monte Carlo.
     - medium
     - No screen. The reference run measures the centres (DR-29).
     - As DR-29.
   * - DR-31
     - make lib's budget did not close once the centres and what they add were priced.
     - medium
     - make lib may take 100 minutes on 8 cores. The centres and the rows and columns they add are priced in ``reports/runtime.md`` before the make lib that runs them.
     - ``reports/runtime.md``: the price before the run, and the phases of the make lib that was stopped past the budget (case 10-1).
   * - DR-32
     - A sigma point off the NLDM axes has no nominal value: ``montecarlo.nominal_at`` raises there, and the group without ``when`` cannot pick its state, so the next CI fails with "not a point of the nominal table".
     - high
     - An added centre joins the NLDM axes too, so every sigma point has a directly measured nominal value. The group without ``when`` takes the state whose printed delay table, interpolated as a reader does, is greatest at the point, in the loop, the sigma step and M6 alike.
     - ``tests/test_lvf.py``: CI's sample on a library whose inv_1 axes gained a centre, and the state pick with crossing delays in both orders.

The sigma loop with final centres
---------------------------------

Cases found while the loop of DR-27 and DR-29 was built and run. The figures come from the stopped
``make lib`` that ``reports/runtime.md`` describes.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10-1
     - make lib does not fit its 100 minutes. Judged at every measured point, 22 of 22 arcs added sigma points in round 1 and 18 in round 2, where 70 final centres missed and added 84 points to the NLDM axes of 15 arcs. Three rounds' sample decks took 32,857 worker CPU seconds, 1.7 times the whole three-round loop, and the job had run 113 minutes at its third NLDM growth, with three adding rounds and the judging round still to come. Resumed with case 10-2 mended, round 3 still added points to 12 arcs, and the transition sigma still missed by up to 3.39 of the bound; the whole job is estimated at 130 to 140 minutes.
     - high
     - None in this landing. The loop follows the plan, and its budget is the plan's to change; ``lib/`` keeps the tables of the three-round loop, and the two transition kinds stay in ``signoff/pending``.
     - The stopped run in ``reports/runtime.md``; ``lvf:mux2i_1/transition`` and ``lvf:xnor2_1/transition`` in ``signoff/pending``.
   * - 10-2
     - A final cell bounded by a final slew interval and a load interval that held an NLDM point took the printed arithmetic middle of the load interval, 1.5e-13 pF from the NLDM point there. Added, it stood on the NLDM axis beside its twin, and the nominal tables jobs of inv_1, nand2_1 and a21oi_1 stalled.
     - high
     - A final centre takes the NLDM point nearest the middle of an interval that holds one. A point that would join an NLDM axis within a millionth of one already there fails the round.
     - ``tests/test_sigma_grid.py``: the centre of such a cell on the NLDM point, and a twin that fails. The resumed run measured its round-3 growth in about 1.5 minutes (``reports/runtime.md``).
   * - 10-3
     - The nominal run's guess for the next load is a line through the two nearest loads, so two loads a printed digit apart made a guess of about 1e8 ns and a window that never ended.
     - medium
     - Two loads within a millionth of each other count as one, and the nearer alone gives the guess.
     - ``tests/test_characterise.py``: the guess through one load printed twice, in both orders, beside a line through two loads apart.
   * - 10-4
     - Found by reading the change again. Where inv_1's transition sigma is left out of the file, the sigma report found no M6 entry at the two named points and failed, though the issue allows that outcome. The sigma step and M6 skipped, without a word, a point where the state that the group without ``when`` holds had no reference value.
     - medium
     - The report reads the table that the sigma step judged, the library run's sigma on the final axes, for a kind left out. The sigma step fails on such a point, and M6 counts it as a miss.
     - ``tests/test_sigma_report.py``, ``tests/test_lvf.py`` and ``tests/test_sigma_proof.py``: one case each.

The supply study
----------------

Cases found while the supply study (Y1, C4) was built and run on every arc. The figures come from
``reports/supply.md``, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8-1
     - A reference point never settled at a 0.2% share: in a scratch run while the study was built, inv_1's falling output at 1.80 V and -55 C alternated between 5.725 and 5.739 ps of slew, since one run's transition repeats only to about 0.3% at eight steps an edge.
     - low
     - The slew settles when one more pass moves it by at most 1%, which moves the delay by a fraction of that.
     - ``tests/test_supply.py`` (just inside and just past 1%, the pass count).
   * - 8-2
     - Commands sent through libngspice do not fold case: ``dc Vg 0 1.8 0.005`` failed with "Vg is not in the circuit" although the deck names ``Vg``.
     - low
     - Commands name sources in lower case, as ngspice stores them.
     - ``tests/test_devices.py`` (a sweep of the real nfet).
   * - 8-3
     - An output stage behind a slow inner node follows its input's slew, which Eq. 1 lacks: at -55 C the falling output stages of xnor2_1, o2bb2a_2, buf_8 and maj3_4 slow by 68 to 524 times from 1.80 to 1.00 V, and their own fits miss by 90% to 99% at 1.00 V.
     - medium
     - None in the formula, which is the paper's. The sum of the stages is what is played back, and the report prints every stage's residuals beside the arc's.
     - The Fits and Stages tables of ``reports/supply.md``.
   * - 8-4
     - In most stage fits Esat L runs past 100 V: the three supplies show no velocity saturation, the numerator stays at VDD (1 + ln 2), and K alone carries the fit.
     - low
     - None: the bound is Esat L > 0 and the fit converges there. The report counts these fits and prints "> 100".
     - The Fits table of ``reports/supply.md``; ``tests/test_supply.py`` (the label just past 100 V).

The delay-line study
--------------------

Cases found while the delay-line study (Y2, F2) was built and run. The figures come from
``reports/pulse.md``, which names its run, unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9-1
     - A pulse exactly at Eq. 2's bound lived: with tpLH 0.150 ns and tpHL 0.100 ns, PW - 20 |tpLH - tpHL| for a 1 ns pulse is 2.2e-16 ns in floating point, not zero.
     - low
     - A predicted width within 1e-9 ns of zero counts as zero.
     - ``tests/test_pulse.py`` (1 ns dies at stage 20, 1.001 ns lives, both polarities and both orders).
   * - 9-2
     - Eq. 2 is optimistic by one stage: at all three corners the narrowing pulse dies at stage 11 where Eq. 2 gives 12. As the pulse shortens, its trailing edge passes a stage faster than the library's delay from a settled state (at tt, 116.5 ps through stage 1 and 80.9 ps through stage 10).
     - medium
     - None in the formula, which is the paper's. The report prints the predicted and simulated widths and each edge's delay at every stage. A delay line sized by Eq. 2 needs a margin of about one stage's |tpLH - tpHL|.
     - The Width per stage tables of ``reports/pulse.md``.
   * - 9-3
     - The chains were too slow for CI's share: with the arc deck's trtol=1, the study's nine runs took 91 s wall on 2 cores in a scratch run, most of its 2 minutes.
     - low
     - chain.sp keeps ngspice's default trtol of 7, with four steps an edge of the faster slew. Against trtol=1 at eight steps an edge no width moved by more than 1.7 ps. The two-stage comparison cannot see such an error, since both chains use the same settings.
     - The deck's comment; the pulse step's time in ``reports/runtime.md``.

Second review
-------------

Cases found by reading the plan as it stood at the first landing. The figures come from the short
simulations in ``reports/review-cases.md``, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 2-1
     - Stage margins too small for the error budget, and hold errors do not cancel: N = 5 leaves 0.56% error per path; 2.5% on D_chain moves MH by 12.5%.
     - high
     - Budget setup and hold separately with signed errors; raise N and T_c until each is at most 5%.
     - ``kerrow study stage --size`` (the sizing table in ``reports/stage.md``) and the budget at the committed N and T_c, gated at 5% in make test; tests/test_stage_study.py (a budget at exactly 5% accepted, one just past refused, a search that never fits failing at its count).
   * - 2-2
     - Setup yield judged for one data edge: a chain sized on the rising edge leaves MS = -400 ps against a falling carry.
     - high
     - Run both data edges in STA and in each transistor-level sample; gate setup on the slower long-path edge, hold on the faster short-path edge.
     - Both c0 edges in sta/stage.tcl and in each run of the stage deck (two copies launched together); tests/test_stage_walk.py (the setup and hold picks with unequal values in both orders). The per-sample runs come with the stage's Monte Carlo (``spec:stage``).
   * - 2-3
     - Input toggles that switch no output draw supply energy that no arc's internal_power holds: 6.9 fJ a cycle of o2bb2a_2 A1_N.
     - medium
     - Input-pin internal_power with ``when`` for every side state in which no output switches.
     - ``tests/test_power.py`` (a nand2_1 toggle against a second simulation); the groups in every library.
   * - 2-4
     - One deck that always crashes ngspice also failed the innocent decks beside it.
     - high
     - Each deck marked running when a pool breaks is rerun alone; only a death there is charged.
     - ``tests/test_jobs.py``: a deck that exits every time beside long decks at -j 4; only it fails.

Building the three corners
--------------------------

Cases found while the eight cells were characterised at the three corners, and by a random draw of
off-grid points on the first tt library.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 3-1
     - ABC needs a buffer too: a library of a21oi_1 and buf_8 stops on 'only 2 cell classes', and one of inv_1, nand2_1, xnor2_1 and maj3_4 crashes ABC. A corner that left buf_8 out would fail C3.
     - high
     - None needed while buf_8 is written at every corner; the mapping test fails loudly if it is not.
     - ``tests/test_mapping.py`` (the two-cell, no-buffer and no-inverter libraries).
   * - 3-2
     - A build killed by its parent's end leaves its workers running their current deck; a new build in the same run folder had five decks fail when those workers removed its marks.
     - medium
     - Each worker removes only the mark it wrote.
     - ``tests/test_jobs.py::test_a_mark_of_another_worker_is_left_in_place``.
   * - 3-3
     - The energy window of a rising output ended with the load 1% short of its rail; at buf_8 and 0.73 pF that moved 0.009 pJ of a 0.039 pJ rise_power into the fall window (a scratch tt build before the fix, checked by ``kerrow prove power``).
     - medium
     - The load's missing charge C (vdd - v) is added to the rising edge, and what of it the next window draws is taken from there.
     - ``kerrow prove power`` in ``make test`` (energy against a second simulation within 1.15).
   * - 3-4
     - Six steps an output edge with ngspice's default tolerances put a21oi_1's cell_fall at ss, 4.4 to 5 ns slew, 0.79 fF up to 14 ps off a run at 40 steps (a scratch run of seven slews there), and refinement chased that noise.
     - high
     - The arc deck sets reltol 1e-5 and trtol 1, and the step ceiling is the output slew over eight or, where smaller, three M5 bounds of the delay (14-1).
     - ``make bench`` prints each cell's step error against 40 steps an edge or half a bound; ``reports/runtime.md``.
   * - 3-5
     - Input-pin power at ss never settled: a quiet toggle moves attocoulombs, and leakage over a doubling wait outgrew the 1% tail rule (a21oi_1 B1 and o2bb2a_2 B2 were left out of a build).
     - high
     - The tail rule subtracts what the resting current of the input's new level gives over the window's last quarter, and has a floor of 1e-18 C.
     - ``tests/test_power.py::test_tail_rule_just_either_side_of_its_share``; the ss library in ``make test``.
   * - 3-6
     - Leakage counted from VPWR alone reads hundreds of times low where the output is low: the nwell carries nearly all of a cell's few pA there.
     - medium
     - Leakage is vdd times the current of the primary_power and nwell pins, in the library and in its proof alike.
     - ``tests/test_power.py::test_inv_1_leakage_against_a_long_transient``; ``kerrow prove power``.
   * - 3-7
     - a21oi_1 B1->Y when !A1&!A2, cell_fall at 1.1042 ns and 0.04415 pF missed M5 by 5.05% on the unrefined tt grid.
     - high
     - Grid refinement; the point is a fixed case run against the refined table.
     - ``tests/test_unseen.py`` with ``tests/cases/unseen/a21oi_1_B1_Y_cell_fall.json``.
   * - 3-8
     - The second edge of a point ran from the state the first edge left, with inner nodes still settling: in signoff's arcs check of a build before the fix, a21oi_1 A2->Y when A1&!B1, cell_rise at ss, 79 ps and 0.5 fF, was 122.7 ps against ngspice's 128.3 ps from DC (4.4%); in a scratch run of the same point, waiting thirty times longer between the edges still left 2.5 ps.
     - high
     - Each edge of a point is a transient of its own that starts from the DC state of the input's first level.
     - Signoff's arcs check in CI (on grid points the median error is now 0.06%, ``reports/accuracy.md``).
   * - 3-9
     - Every libngspice session left its ``kerrow-spiceinit-*`` folder in the temporary directory: one ``.ci/run`` of the first landing left 85.
     - low
     - A worker's ngspice finds its .spiceinit in the worker's run folder (build/run/wK/); any other process's folder goes right after ngSpice_Init, the only time ngspice reads it.
     - ``tests/test_ngspice.py::test_sessions_leave_no_folder_in_the_temporary_directory``.

Review of the changed plan
--------------------------

A review of the plan's changes for the three corners, made from the specification and those changes
alone, with short ngspice runs to test them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 4-1
     - Output internal_power took the load's whole C vdd^2 off the rise and none off the fall; the kit's libraries take half off each edge (``switching_power_split_model``), so per-edge figures differed by up to about 100x from what a library user expects at large loads (the review's scratch runs of inv_1 at tt), though rise plus fall agreed.
     - high
     - Half of C vdd^2 off each edge in the library and in its own proof, and the library declares ``switching_power_split_model``.
     - ``tests/test_power.py::test_load_charge_comes_from_the_supply_on_the_rise_only`` (each edge moves by half the load's C vdd^2); ``kerrow prove power``.
   * - 4-2
     - A cell left out of a corner takes the gates built on it with it: without inv_1, nand2_1 or buf_8 the adder cannot map (C3); without maj3_4 or xnor2_1 at tt the stage (Y3, C5) cannot be built; a cell left out of ``lib/`` stays out of CI until ``make lib`` runs again.
     - high
     - None yet beyond failing loudly: the mapping test fails on a library that cannot map, and a missing cell stands in ``signoff/pending``. Leaving out one conditional group instead of the whole cell is later work.
     - ``tests/test_mapping.py``; ``tests/test_pending.py`` (every cell missing from ``lib/`` has its row).
   * - 4-3
     - The check round leaves a cell in while its worst midpoint miss is below the whole M5 bound, although the arc measurements themselves move by up to 0.18 of the bound against runs at 40 steps an edge; a table accepted near the bound may miss at a nearby point.
     - medium
     - None: signoff's arcs check judges a grid and a between point of every table; the refinement report prints each arc's last worst share so a table near the bound is visible.
     - ``reports/refinement.md``; signoff's arcs check in CI.
   * - 4-4
     - Leakage differs from the kit's shipped values by large factors at ss (inv_1 with A high, in the review's scratch DC solves: 1.13 pW against the kit's 7,645 pW) and flows mostly through the nwell where the output is low.
     - medium
     - None for the kit difference: leakage is judged against simulations of the same models (signoff's and the project's own second route), not against the kit's tables; both count the nwell.
     - ``kerrow prove power`` (leakage within 1.10 of a held transient at every corner).
   * - 4-5
     - A slew-axis rule that compares the spread of log gaps exactly picks the ff series to 5 ns, whose spread is smaller in the seventh digit, against the kit's ff tables to 1.5 ns.
     - medium
     - Spreads equal to 1e-4 are a tie, and a tie goes to the series ending nearest default_max_transition.
     - ``tests/test_liberty_header.py::test_slew_index_ff_takes_the_series_that_ends_at_max_transition`` and the tie test.
   * - 4-6
     - Nothing bounds the axis sizes that CI measures from ``lib/``: a round may add up to seven points an interval.
     - medium
     - None: the CI time that the committed axes cost is measured on 2 cores and written in ``reports/runtime.md``.
     - ``reports/runtime.md``; ``make bench`` prints the points and CPU seconds by phase and corner.

Sigma tables at tt
------------------

Cases found while the Monte Carlo runs, the sigma step and the agreement check were built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 5-1
     - CI samples only some arc states, so its tt library has sigma tables in only some timing groups; signoff's rebuilt check fails on a table group that one file has and the other lacks (seen by deleting one table from a copy of ``lib/``).
     - high
     - The sigma step also writes ``build/lib/ci/kerrow__tt_025C_1v80.lib``, the library with CI's sample of sigma tables only; ``make lib`` writes it from the same estimates, both copies are committed, and [[rebuilt]] compares ``lib/ci/`` at tt.
     - Signoff's rebuilt check in CI; ``tests/test_lib_sample.py`` holds ``lib/ci/`` equal to ``lib/`` table for table.
   * - 5-2
     - The cache key's list of included files looked up a nested relative ``.include`` from the current folder, not the including file's, and took a library's ``.lib SECTION`` lines for file names: a deck that loads the kit's ``.lib`` line got no key.
     - medium
     - Relative paths are taken from the including file's folder, and ``.lib`` counts as an include only with a file and a section. The sample decks include absolute paths only, so no key made before changed.
     - ``tests/test_cache.py`` (nested relative include, ``.lib`` line).
   * - 5-3
     - The same seed gives every cell the same sequence of normal draws: at seed 1 the first nfet of a21oi_1 and of inv_1 both draw -0.0594 V (a scratch run of the sample decks). Each cell's sigma is unaffected, but the pooled delvto spread counts repeated draws as independent.
     - low
     - None: the eight cells hold four device sizes, the smallest used by five devices (1,000 draws over both runs), so the 10% spread bound is several standard errors wide even with repeats. A stage deck holds many cells and draws each instance afresh.
     - The spread table in ``reports/sigma.md``.
   * - 5-4
     - The plain-sigma count expected from sampling alone is 1.60% of entries (two 100-sample standard deviations more than 25% apart, both tails of F(99, 99)), not the 1.4% of the upper tail alone.
     - low
     - The report computes the expected count from both tails.
     - ``tests/test_sigma_report.py`` (1,000 entries expect 10 to 20).
   * - 5-5
     - A change to the writer above the planted line moves the F1 patch, and a patch that does not apply is no catch in signoff's faults check.
     - medium
     - The patch is applied with no fuzz to a copy in every test run, so a moved line fails a test before signoff runs.
     - ``tests/test_fault_patches.py``.
   * - 5-6
     - Where sigma is a few hundredths of a picosecond (inv_1 rise_transition at the fastest slews), up to half of its variance is residual (48% in ``make lib``'s library run, Monte Carlo at commit b910a2a): the time step's noise, not the devices.
     - low
     - None: such entries lie far below M6's 0.5 ps floor. The residual share per arc is printed.
     - ``reports/sigma.md`` (residual share per arc).
   * - 5-7
     - The 4x4 sigma grid misses M6 between its points for the transition sigma of the single-stage cells: in the reference run's 33 other header-grid points of the checked states (``make lib``, Monte Carlo at commit b910a2a), inv_1's interpolated fall-transition sigma at 0.65 ns and 55.6 fF is 6.90 ps against 2.29 ps measured (8.05 of the bound), where the output edge turns from following the input ramp to following the load. a21oi_1, inv_1, mux2i_1, nand2_1 and xnor2_1 miss at 78 of 660 transition points; the buffered cells (buf_8, maj3_4, o2bb2a_2) and every delay sigma pass (worst 0.83 of the bound).
     - high
     - ``make lib`` refines each arc's sigma axes per kind of table on the arc's NLDM axes (DR-13, DR-14), and CI measures its sample on the committed axes. The sigma step still checks each kind between sigma points before writing and leaves out a kind that misses. In ``make lib`` at commit ded60c0, a21oi_1, inv_1 and nand2_1 pass; the transition sigma of mux2i_1 and xnor2_1 still misses after three rounds (1.64 and 1.12 of the bound) and stands in ``signoff/pending``.
     - ``make lib`` (``reports/sigma.md``); ``tests/test_sigma_grid.py``; ``tests/test_lvf.py`` (a kind missing between points is left out); ``tests/test_sigma_proof.py`` (left-out tables); pending rows ``lvf:*``.

Review of the sigma plan
------------------------

A review of the plan of this landing (Monte Carlo, the sigma step, M6, the second simulation, the cache
and F1), made from the specification and that plan only.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 6-1
     - CI's sample holds the first state of most cells; the stage (Y3, C5) times maj3_4 and xnor2_1 in the states its vector sets, whose groups may carry no sigma tables in CI, so OpenSTA would time them with zero sigma.
     - high
     - CI's sample holds the states that the stage times: inv_1, maj3_4's C to X with A high and B low, and xnor2_1's B to Y with A low, whose transition sigma is left out (``lvf:xnor2_1/transition``); xnor2_1's output is only captured, so no timed arc needs it. The walk fails on a timed group without the sigma tables it needs, naming cell, pin and ``when``.
     - ``kerrow study stage`` in make test walks every timed arc on CI's library; tests/test_stage_walk.py (a timed group without ocv_sigma tables fails); ``tests/test_montecarlo.py``.
   * - 6-2
     - A device size used by one device would give the pooled spread a standard error near 5% over 200 draws, so a correct sigma_j could fail the 10% bound from sampling alone, frozen by the fixed seeds.
     - high
     - None needed for these cells: their four sizes are used by 5 to 39 devices each (1,000 to 7,800 draws). The bound stays 10% per kind and size, as the specification sets it.
     - The spread table in ``reports/sigma.md``; the sigma step fails on a miss.
   * - 6-3
     - ``make sigma`` in signoff's copy would repeat both runs if it ran uncached decks or the key held a project path.
     - high
     - ``kerrow sigma`` starts no ngspice and fails naming a deck not in the cache; the key holds the kit's absolute paths and no project path; the ngspice version is read from the cache folder; a cache file is written under a temporary name and renamed.
     - ``tests/test_lvf.py`` (a second run starts no ngspice and writes the same file); signoff's faults check with F1.
   * - 6-4
     - A sample far from nominal outlasts the window set from the nominal tables; one failed point drops the whole cell from the tt library.
     - medium
     - The window widens, counted, until the output settles (as every nominal point). A cell short of 100 good samples is left out with the count and must stand in ``signoff/pending``; dropping only the group's sigma tables is not built.
     - ``tests/test_lvf.py`` (a missing sample and a failed entry leave the cell out with the count).
   * - 6-5
     - CI's time on 2 cores was priced from 8-core figures, and a Monte Carlo point costs more than a nominal one because each edge runs from DC.
     - medium
     - Each edge stays its own transient (case 3-8: the second edge of one transient ran 2.5-4.4% fast). ``.ci/run`` is timed on 2 cores in the closing note.
     - ``reports/runtime.md``.
   * - 6-6
     - Both runs use the same sigma_j, so an error in sigma_j shared by both would pass M6.
     - medium
     - The drawn delvto spread is held to sigma_j (10%), and the plain sample sigma is printed beside the regression sigma for every entry with the count beyond 25%.
     - ``kerrow sigma`` (spread check); ``reports/sigma.md``.
   * - 6-7
     - CI's decks measure fewer entries than ``make lib``'s on the same seeds; if the draw depended on more than the circuit and the seed, every sigma of ``lib/ci/`` would differ from CI's.
     - medium
     - The deck text is the same for both samples (the entries are alters only), and the draw is made once at load.
     - Signoff's rebuilt check at tt in CI.
   * - 6-8
     - The sigma step picked the slowest state from unrounded delays and M6 from the written ones; two states equal in print could be told apart differently.
     - low
     - The sigma step compares the delays as written, with the same tie rule as M6.
     - ``tests/test_lvf.py::test_states_equal_as_written_go_to_the_first_when``.

Repairs after three landings
----------------------------

Cases found by running the project as CI and as a new user would, on a clean clone of the landing with
the sigma tables.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 7-1
     - With TERM unset and a long TMPDIR (pytest's own folders), every ``abc -liberty`` hangs: yosys waits for the echo of ``source <TMPDIR>/yosys-abc-XXXXXX/abc.script``, which ABC's readline redraws past 80 columns, and both sit idle until CI's own limit. A scratch trial (one yosys run of the mapping script on the committed tt library under ``env -i``, commit 92b4489) mapped with a TMPDIR of 35 characters and hung from 36; COLUMNS=200 mapped at 93 characters and hung at 190, so a column count only moves the limit; TERM=dumb and INPUTRC=/dev/null hung.
     - high
     - Every yosys run gets a fresh TMPDIR of 20 characters under ``/tmp``, which keeps the line within 80 columns. Every external tool (yosys, sta, batch ngspice, signoff, git, patch, child interpreters) runs in a session of its own and is ended, group and all, after a generous wait, failing with the tool, the command and its log.
     - ``tests/test_mapping.py`` maps the adder with TERM unset and a TMPDIR of over 90 characters; ``tests/test_tools.py``; ``.ci/run`` under ``env -i`` with no TERM (``reports/runtime.md``).
   * - 7-2
     - ``kerrow prove discovery -j 0`` ran; an unknown corner reached the Monte Carlo step, which started a job and printed the command twice, and the sigma steps blamed a missing file.
     - low
     - The CLI checks every corner and ``-j`` once, before any job, with the pool's own rule and the corner table's message.
     - ``tests/test_cli.py``.
   * - 7-3
     - ``kerrow discover nand2_1 --netlist FILE`` found no subcircuit where FILE names it in full.
     - low
     - The name given is tried first, then its full name.
     - ``tests/test_cli.py``.
   * - 7-4
     - The first comment of ``lib/ci/kerrow__tt_025C_1v80.lib`` said its sigma tables came from "the all sample", while it holds CI's sample only; two reports named a tree with uncommitted changes.
     - medium
     - The comment names the arc states that carry sigma tables. ``lib/`` and the reports are written again by ``make lib`` and ``make sample`` from a commit.
     - ``tests/test_lib_sample.py`` (the comment, and no committed run line names an uncommitted tree).
   * - 7-5
     - Negative cell delays (slow input, light load) and near-zero kit entries give relative errors of thousands of percent, shown beside the M4 median as if they were within it.
     - low
     - ``reports/accuracy.md`` explains the negative delays and how M4's median counts them, and prints the counts and the median without near-zero kit values for comparison. M4 is judged unchanged.
     - ``tests/test_report.py`` (counts and the least delay in both orders, the 10 ps edge).

Review of the stage's first part
--------------------------------

One fresh reader, who saw only the specification, the plan and a description of how this landing
departs from it (both edges from the DC state in one run, the walk's sigma through every later arc,
the second walk with OpenSTA's slews, the budget and its search), worked cases through them. Eight
findings. No requirement was eased. The figures in the last column are from the run that
``reports/stage.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-33
     - Timing every edge from the DC state hides the stage's operating history. In a running four-phase pipeline each chain edge follows the opposite edge of the last handshake, and a toggled maj3_4 is faster (230.1 against 225.5 ps in the plan's trial), so the budget's in-path term, zero by construction here, misses what the stage does in operation.
     - high
     - A run at tt in which c0 and the request each make three edges one T_c apart times every path one cycle after its start's opposite edge, and the report prints that term per path and both budgets with it. They are not gated: the plan times both sides of each margin from one history and this landing's budget has three terms. Which history the sizing and Y3 take is settled with the stage's Monte Carlo (``spec:stage``).
     - The Operating history section of ``reports/stage.md``: after the toggle the chain is 28.8 ps and the falling carry out 22.9 ps faster, the budgets become +5.18% (setup) and -11.09% (hold), and the short path c0 rise to s0 takes 38.8 ps, 10.7% under the library's 42.9 ps.
   * - DR-34
     - T_c is the smallest 10 ps step with a hold budget of at most 5%, so the committed budget (-4.94%) leaves 0.24 ps of E_chain before CI fails; a new ``lib/`` or ngspice could move it that far.
     - medium
     - None. The rule is the issue's. CI writes its libraries on the committed axes with the same decks, so the figure repeats to the printed digit from run to run, and a change that moves it past 5% fails CI by name, after which ``kerrow study stage --size`` sizes the design again.
     - The budget in make test; the two CI runs of ``reports/runtime.md`` give the same hold budget.
   * - DR-35
     - Two whole copies of the stage, chain included, would give the later Monte Carlo two independent chain draws a sample, so the setup and hold margins of one sample would not share a chain, and cost two chains' time.
     - medium
     - The netlist is written as stage_logic, stage_chain and stage, which holds one of each. The deck holds the chain once and the logic twice, so both c0 edges read one chain.
     - ``designs/stage.sp``; tests/test_stage_study.py (node names of each copy and of the chain). The stage run at tt took 11.5 CPU s in the run that ``reports/stage.md`` names, against 21.3 with two chains in ``taskset -c 0,1 kerrow study stage -j 2`` at commit e5855d0.
   * - DR-36
     - T_c is sized at tt only; at ss the chain outlasts the short path by 1826.6 ps, so MH is negative there at the committed T_c.
     - medium
     - None in this landing. The sizing runs at the corner that carries LVF, and the report prints D_chain - D_short at every corner, the least cycle with a positive hold margin there. A cycle per corner comes with LVF at other corners and Y3 there.
     - The Margins table of ``reports/stage.md``.
   * - DR-37
     - rho comes from the sigma step's regression slopes (``sigma.<corner>.json``), not from Liberty, so the walk cannot be repeated from ``lib/`` alone.
     - medium
     - Liberty holds no delay-slew correlation. The walk with rho = 1 needs the tables alone and is printed beside the walk; on the chain it gives 10.77 ps against 10.74 ps.
     - The Path sigma section of ``reports/stage.md``.
   * - DR-38
     - With an adaptive step, a quarter of the step ceiling alone may leave the edges unchanged, so the time-step term could read zero without measuring the step's error.
     - low
     - The reference run takes a quarter of the ceiling and a tenth of the product's reltol.
     - The time-step column of the budget in ``reports/stage.md`` (under 0.1 ps on all three paths).
   * - DR-39
     - The second walk copies a rule of OpenSTA 3.1; if OpenSTA changes it, the check would compare against another rule.
     - low
     - The check's 0.5% would then fail on the rising carry paths (0.6% to 0.8% apart). A test holds OpenSTA's slew at carry0's rising output to the greatest over the arc's groups, 1 ps or more above the held state's own.
     - tests/test_stage_study.py (OpenSTA hands on the greatest slew of the arc).
   * - DR-40
     - The short path's +7.4% to +7.8%, from the capture inv_1's charge up to the 50% point, is a systematic NLDM error named in one scratch run only.
     - low
     - Case 11-2 names it with its figures. In the budget it is the ramp term of D_short (+3.13 ps at tt). A receiver term of its own, or a CCS receiver model, is not built.
     - Case 11-2; the budget in ``reports/stage.md``.

The stage, part 1
-----------------

Cases found while the stage, its OpenSTA script and its walk were built and run. The study's figures
are from the run that ``reports/stage.md`` names; the others are from scratch runs of the stage deck,
named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11-1
     - With c0 falling first and rising one window later in one copy of the stage, the rising edge's short path ran after a toggle while the chain ran from the DC state. In a scratch run at ss (the stage deck with one copy, commit 06e9482 with this landing's files), c0 rise to s0 took 57.4 ps against OpenSTA's 63.7 ps, 11.0% and past C5; launched from the DC state it took 59.4 ps.
     - high
     - The deck holds the chain once and the logic twice, launched at the same instant: c0 falls in one copy and rises in the other as the request rises. Every timed edge starts from the DC state, as the library is characterised, and both sides of each margin share that history (DR-33 prints the other history).
     - ``kerrow study stage`` at every corner (``reports/stage.md``); tests/test_stage_study.py (the rise copy times c0's rising paths).
   * - 11-2
     - The short path c0 rise to s0, one xnor2_1 into the capture inv_1, is 7.4% to 7.8% slow in the library at every corner, where every other path is within 3.9%. In a scratch run at tt with the capture inv_1 replaced by a capacitor of its fall_capacitance (2.057 fF), the stage gave 43.0 ps like the direct run; with the inv_1 it gives 39.9 ps. The inv_1 input draws less charge up to the 50% point than its full-swing pin capacitance says.
     - medium
     - None in this landing. Liberty's rise_capacitance and fall_capacitance are full-swing figures, as the kit's are, and signoff compares them with the kit's. A receiver model that splits the charge at the delay threshold (CCS receiver_capacitance1 and receiver_capacitance2) is the field's answer and is not built. C5 holds with 2.2 points to spare.
     - C5 on ``c0_rise_s0`` at every corner, and the ramp term of D_short in the error budget (``reports/stage.md``).
   * - 11-3
     - OpenSTA 3.1 sets an output pin's slew to the greatest over every timing group of the arc, including the groups whose ``when`` the case analysis makes false (``report_edges`` marks them "Disabled by constant"). At carry0 the rising slew is maj3_4 C to X when !A&B's 41.7 ps against the held state's 38.6 ps, so OpenSTA's rising carry paths run up to 0.6% (tt) and 0.8% (ss) slower than the walk with the state's own slews, past the 0.5% agreement.
     - medium
     - The walk hands on the sensitised state's own slew, the figure C5 judges. A second walk takes each slew as OpenSTA does, the greatest over the arc's groups, and that walk is held to OpenSTA within 0.5% in the mean and 1% in the root-sum-square sigma.
     - tests/test_stage_study.py (the greatest transition over the arc's groups, in both orders); the walk, OpenSTA and stage columns of ``reports/stage.md``.

Energy windows
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12-1
     - Energy windows closed with the output: maj3_4 fall_power at 0.01 ns and 0.5 fF read 1.31 to 1.45 times short.
     - high
     - Windows close once the supply settles; ``kerrow prove power`` also judges first grid points.
     - ``make power``; tests/test_lib_sample.py.

Sigma at the centres of final cells
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13-1
     - a21oi_1 A1 fall-transition sigma at a final cell's centre: 6.65 ps written, 4.97 by the reference run (test below, f6f58bb).
     - high
     - Sample ``committed`` judges final centres, refining where one misses.
     - tests/test_lib_sample.py; ``reports/sigma.md``.

Step ceiling beside slow ramps
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14-1
     - ss mux2i_1 A0 cell_fall, 5 ns slew, 0.5 fF: -1.83 ps written, -4.57 ps finely stepped (1.37 of M5).
     - high
     - Step ceiling also at most three M5 bounds of the expected delay.
     - tests/test_fine_step.py; tests/test_characterise.py.
