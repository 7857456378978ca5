Specification
=============

Kerrow's specification is a list of items, each named by a letter and a number. The letter is the
group: D for discovery, M for the models in the written Liberty, Y for the studies of the bundled-data
statistical timing paper (IET Computers & Digital Techniques, 2026), F for planted faults, C for CI
and the tools, and N for later work. Rows of ``signoff/pending``, tests, reports and the locked limits
use these names.

An item with a bound is met when every case it covers lies within the bound. An item without a bound
is met when it is built and the tests that show it pass. The library corners are tt_025C_1v80,
ss_100C_1v60 and ff_n40C_1v95, locked with their process, supply and temperature in
``signoff/kerrow.limits.toml``. The LVF tables are written at tt_025C_1v80 only.

Discovery
---------

Discovery reads the transistors of one subcircuit and nothing else. Port names are not used to decide
what a port is.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Item
     - What
     - Bound
   * - D1
     - The netlist is split into channel-connected components.
     -
   * - D2
     - Supply and body ports are bound to pg_pin groups (primary_power, primary_ground, nwell and
       pwell) by the kinds of device whose channels or bodies they connect to.
     -
   * - D3
     - Each output's function is found by DC solves over the input vectors and written as a Liberty
       function string.
     -
   * - D4
     - For every input, the side-input states that sensitise it are found and written as related_pin,
       timing_sense and when.
     -
   * - D5
     - The cells are a21oi_1, o2bb2a_2, mux2i_1, xnor2_1, maj3_4 and buf_8, together with inv_1 and
       nand2_1, without which ABC maps nothing (C3).
     -
   * - D6
     - Each discovered function, timing sense and arc equals the one in the kit's Liberty. A mismatch is
       printed by cell, pin and arc.
     - exact

Models
------

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Item
     - What
     - Bound
   * - M1
     - NLDM tables cell_rise, cell_fall, rise_transition and fall_transition. Thresholds, slew derate,
       units and index grids come from the kit's shipped Liberty header. A grid gains points where the
       tables need them to meet M5 between points.
     -
   * - M2
     - LVF tables ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and
       ocv_sigma_fall_transition.
     -
   * - M3
     - Monte Carlo with the kit's statistical switch and fixed seeds, 100 samples in CI. One deck a
       sample holds all of that sample's measurements, and the results are cached by the deck's hash.
     -
   * - M4
     - Delays and slews of the plain netlists against the kit's shipped tables, as a median error.
     - 25%, median
   * - M5
     - Delays and slews against direct runs at points that the tables never saw, as the worst error.
     - 5% or 2 ps, worst
   * - M6
     - Sigma against an independent Monte Carlo on other seeds, one bound for every sigma entry.
     - 25% or 0.5 ps
   * - M7
     - Error histograms per arc class, printed.
     -
   * - M8
     - Pin capacitance, state leakage and internal power, as a library user expects them.
     - a factor of 1.35 in signoff, and the project's own tighter figure

Where a bound reads "x% or y ps", an entry passes within the larger of the two. M6 reads the sigma
tables back from the written file and compares them with a run on seeds 1001 to 1100, while the library
takes seeds 1 to 100. The project's own figures for M8 are held by ``kerrow prove power`` against a
second simulation of each quantity: capacitance within a factor of 1.05, leakage within 1.10 and
internal energy within 1.15 or 0.0002 pJ. Each internal_power table is judged at its first grid point
and at the middle of its last intervals.

Studies
-------

The studies carry out the method of the bundled-data statistical timing paper on the written library.
Equation and section numbers are the paper's.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Item
     - What
     - Bound
   * - Y1
     - Eq. 1 (Section 3.1) is fitted per arc over three supplies reaching toward threshold, at -55, 25
       and 125 C. The fit is compared with direct runs and reported, and the report states that -55 C
       extrapolates the models.
     - not gated
   * - Y2
     - Eq. 2 (Section 3.1) predicts the stage at which a narrowing pulse dies in a 20-stage chain of one
       cell. The prediction is compared with the transistor-level chain.
     - reported
   * - Y3
     - Setup and hold yield of one bundled-data stage, a logic path against its matched delay chain,
       from the Liberty means and sigmas (Section 4.1.4, Eqs. 22 to 28). The margin's mean and sigma
       are compared with a transistor-level Monte Carlo of the whole stage.
     - 10% each
   * - Y4
     - The paper's 2% mean-error claim (Section 5.5) is printed beside the project's own figure.
     - not gated

Faults
------

A fault is a planted patch in ``tests/faults/`` whose first line says that it is a deliberate test bug.
Each planted fault is listed in ``signoff/kerrow.toml`` with a build step and a command. Signoff applies
the patch to a copy of the project, rebuilds what it touches and expects the command to fail. No switch
in the product turns a fault on.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Item
     - What
     - Bound
   * - F1
     - Sigma is written as variance. The sigma check of M6 must fail.
     - caught
   * - F2
     - Eq. 2 takes tpLH + tpHL in place of their difference. The Eq. 2 hand-calculation test must fail.
     - caught
   * - F3
     - The yield takes the margin with its sign flipped inside erf. The yield hand-calculation test
       must fail.
     - caught

CI and tools
------------

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Item
     - What
     - Bound
   * - C1
     - CI runs ngspice on a fixed sample of cells and writes the models afresh.
     - every landing
   * - C2
     - OpenSTA reads every Liberty, SPEF and SDF file written, with no error or warning.
     -
   * - C3
     - Yosys maps a small design onto every library written.
     -
   * - C4
     - A model that neither tool reads, the Eq. 1 fit, is played back in ngspice against the
       transistor netlist.
     -
   * - C5
     - Whole timed paths against direct transistor-level runs, as each path's mean delay.
     - 10%
   * - C6
     - ``signoff run``, whole, on what CI has just built, at every locked corner. CI fails when it
       fails.
     - SIGNOFF PASS
   * - C7
     - CI ends in time, also on a 2-core machine.
     - 60 minutes, also on 2 cores
   * - C8
     - A three-state or bidirectional pin has its capacitance in Liberty, measured with the driver
       off. None of the eight cells has such a pin.
     -

Next
----

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Item
     - What
     - Bound
   * - N1
     - Discovery for flip-flops and clock gates, and the sky130_fd_sc_hdll twins of the cells.
     -

Accuracy gates
--------------

M4, M5, M6, C5 and Y3 are accuracy gates. CI fails when one of them is missed, and none of them ever
stands in ``signoff/pending``. A gate that is not built yet is named in the row of the part it gates.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Gate
     - Judged by
   * - M4
     - signoff's reference check, at every corner, with the limit locked in
       ``signoff/kerrow.limits.toml``
   * - M5
     - signoff's arcs check on and between grid points, at every corner, with the limit locked in
       ``signoff/kerrow.limits.toml``; tests/test_fine_step.py at two ss points where the input ramp is
       long beside the output edge, against a run at a finer step ceiling
   * - M6
     - ``kerrow prove sigma``, in ``make lib`` on every sigma entry and at every point between sigma
       points that the reference run measured; on the committed axes (sample ``committed``, which
       writes ``lib/``) at the base points and the centres of final cells; and in CI on the base
       points of its fixed sample
   * - C5
     - ``kerrow study stage``, in ``make lib`` and CI, on every timed path of the stage at every locked
       corner, from the walk and from OpenSTA
   * - Y3
     - the stage study's own check, not built yet (``spec:stage``)

A cell, arc or corner whose model misses its bound is left out of the written library. It stands in
``signoff/pending`` by name with its measured error. A kind of sigma table that misses M6 between
sigma points is left out of a cell in the same way.

A bound may be widened only for a measured reason. A wider bound is one figure for a whole class of
arcs and is at most twice the bound given above. No bound is widened. The limits locked in
``signoff/kerrow.limits.toml`` and the bound of ``kerrow prove sigma`` equal those in the tables above.

Where an item's state is kept
-----------------------------

``signoff/pending`` lists everything that is not built or not met yet, one row each with its reason.
An unbuilt item has a row ``spec:<item>`` or ``fault:<item>``, a locked corner without Liberty has
``kerrow:liberty:<corner>/present``, a cell missing from a corner's library has
``kerrow:liberty:<cell>/<corner>/present``, and a kind of sigma table left out of a cell has
``lvf:<cell>/<kind>``. While any row stands, signoff ends with ``SIGNOFF OPEN`` rather than
``SIGNOFF PASS``.

``tests/test_pending.py`` names, for every built item, the test or run that shows it. It fails when an
item is neither built nor listed, when a built item is still listed, when an accuracy gate stands in
the list, and when the corners of ``signoff/kerrow.toml`` or the cells and sigma tables of ``lib/``
disagree with the rows. Every CI run judges the built gates afresh. ``kerrow report accuracy`` and
``kerrow report sigma`` write what a run measured for M4, M5, M6 and M7, and ``reports/runtime.md``
holds the measured run times of ``.ci/run`` on which C7 is judged. Each of these reports names the run
that made it.

Open items
----------

``signoff/pending`` holds rows for the following items.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Item
     - Row
     - What is missing
   * - Y3
     - ``spec:stage``
     - the stage's Monte Carlo, the in-path sigma of its timed arcs and the timing yield, whose gate
       this is
   * - Y4
     - ``spec:Y4``
     - the printed comparison, which needs the stage's Monte Carlo
   * - F3
     - ``fault:F3``
     - the patch, which needs the timing-yield study and its hand-calculation test
   * - C8
     - ``spec:C8``
     - the measurement, since none of the eight cells has a three-state or bidirectional pin
   * - N1
     - ``spec:N1``
     - the whole item, which is later work
   * - M2, in part
     - ``lvf:<cell>/transition``
     - the transition sigma tables of mux2i_1 and xnor2_1 at tt_025C_1v80, left out because after
       three rounds of refinement their tables still miss M6 between sigma points; the loop of six
       rounds with final centres that should mend them did not finish within make lib's 100 minutes

No cell and no corner is left out of the written libraries. Every other item is built.
