# Kerrow

Kerrow reads one sky130_fd_sc_hd SPICE subcircuit, finds from its transistors what the cell does
(pins, pg_pins, each output's function, the timing arcs with their `when` states) and writes Liberty
that OpenSTA and Yosys read, with NLDM tables measured in its own ngspice runs, driven through
libngspice with ctypes. On that library it is to carry out the statistical timing method of the
bundled-data statistical timing paper (IET Computers & Digital Techniques, 2026) for self-timed
pipelines under voltage scaling: per-gate mean and sigma from Monte Carlo, the unified delay formula
across supply, the pulse condition of delay lines and timing yield.

What is built now: discovery of the eight cells (a21oi_1, o2bb2a_2, mux2i_1, xnor2_1, maj3_4,
buf_8, inv_1, nand2_1) with its proof against the kit's Liberty, and a first NLDM Liberty of
a21oi_1 and buf_8 at tt_025C_1v80 (cell_rise, cell_fall, rise_transition, fall_transition per
sensitising state, pin capacitance). Everything of the specification that is not built yet stands
in `signoff/pending`, one row each with its reason.

## Tools it needs

| tool | what for | where it comes from |
|---|---|---|
| ngspice 45 with libngspice (`libngspice.so`) | every measurement: DC solves for functions, transients for tables | the machine's EDA install (`/usr/local/lib/libngspice.so`; set `KERROW_LIBNGSPICE` for another) |
| the sky130A kit in `$PDK_ROOT` | subcircuits, model sections (`libs.tech/combined`), shipped Liberty headers, LEF sizes | the machine's kit install (`/opt/pdk`) |
| Python 3.11 with numpy, scipy, lmfit, networkx, liberty-parser, pytest | the code and its tests | PyPI, pinned in `pyproject.toml`, installed into `.venv` by `make` |
| OpenSTA (`sta`) | reads every Liberty written (tests, signoff) | the machine's EDA install |
| Yosys | reads the Liberty (tests, signoff) | the machine's EDA install |
| `signoff` | the project's sign-off: it simulates the written Liberty again and judges it | the machine (`/opt/signoff`); its last line decides, and only `SIGNOFF PASS` is signed off |

## Two commands

    make lib     # the main job: discover the cells, prove discovery, write build/lib/kerrow__<corner>.lib
    make test    # every test: unit tests, the library written afresh, then `signoff run signoff/kerrow.toml`

Each creates `.venv` with the pinned packages on a fresh machine. `make test` is what CI runs
(`.ci/run`), and it fails when `signoff run` ends in SIGNOFF FAIL. While `signoff/pending` holds rows,
signoff's last line is SIGNOFF OPEN: open, not signed off.

The Makefile's `bench` target prints the deck load time and the cost of one arc point for each of
the eight cells. The command behind the targets:

    .venv/bin/python -m kerrow.cli discover a21oi_1        # prints the cell view, writes build/discovery/a21oi_1.json
    .venv/bin/python -m kerrow.cli prove discovery         # compares every view with the kit's Liberty, exit 1 on a mismatch
    .venv/bin/python -m kerrow.cli build --corner tt_025C_1v80 --cells a21oi_1 buf_8 -j 8

## Layout

`kerrow/` holds the code (kit.py is the only module that knows the kit's paths; ngspice.py the
libngspice session; jobs.py the process pool; discovery/, characterise/, liberty/), `kerrow/decks/`
the SPICE deck templates, `signoff/` the sign-off configuration with the locked limits and the
pending list, `docs/review.md` the design review's findings and what covers each, `tests/` the
tests with `cases/` (inputs the project writes) and `fixtures/` (files from elsewhere).
