# `make lib` is the main job; `make test` is CI's.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KERROW := $(PY) -m kerrow.cli
JOBS ?= $(shell nproc)
CELLS := a21oi_1 o2bb2a_2 mux2i_1 xnor2_1 maj3_4 buf_8 inv_1 nand2_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LVF_CORNER := tt_025C_1v80
TIMEFORMAT := %U user %S sys %R wall seconds

.PHONY: venv discover prove lib tables montecarlo sigma prove-sigma study pulse stage sample unit power test bench signoff clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

discover: venv
	$(KERROW) discover --quiet $(CELLS)

prove: discover
	$(KERROW) prove discovery

# every corner, axes refined from the header's grid; at the LVF corner every arc state in both Monte
# Carlo runs, its sigma axes refined on its NLDM axes against the reference run
lib: prove
	$(KERROW) build --corners $(CORNERS) --cells $(CELLS) -j $(JOBS)
	$(MAKE) montecarlo SAMPLE=all
	$(MAKE) sigma prove-sigma
	$(MAKE) study STUDY=all RUN="make lib"
	$(MAKE) pulse RUN="make lib"
	$(MAKE) stage RUN="make lib"

# every corner on the axes of the committed lib/, measured afresh; CI's fixed sample of arc states on
# the committed sigma axes (TABLES_SAMPLE=committed: every arc state on them)
TABLES_SAMPLE ?= ci
tables: prove
	$(KERROW) build --corners $(CORNERS) --cells $(CELLS) --axes-from lib -j $(JOBS)
	$(MAKE) montecarlo SAMPLE=$(TABLES_SAMPLE)
	$(MAKE) sigma

# sample decks not yet in build/cache, both runs; SAMPLE=all refines the sigma axes round by round
montecarlo:
	$(KERROW) montecarlo --corner $(LVF_CORNER) --sample $(SAMPLE) -j $(JOBS)

# the ocv_sigma tables rewritten from the cached samples; starts no ngspice
sigma:
	$(KERROW) sigma --corner $(LVF_CORNER)

# M6 against the reference run, and one fitted slope against a second simulation
prove-sigma:
	$(KERROW) prove sigma --corner $(LVF_CORNER)
	$(KERROW) prove sensitivity --corner $(LVF_CORNER)

# the supply study: Eq. 1 fitted per arc over 1.80, 1.40 and 1.00 V at -55, 25 and 125 C, played back
# at 1.60, 1.20 and 0.90 V; STUDY=ci is CI's fixed sample of arcs, STUDY=all every arc
STUDY ?= ci
RUN ?= make study
STUDY_OUT ?= build/study/supply.$(STUDY).md
study: venv
	$(KERROW) study supply --sample $(STUDY) --run "$(RUN)" --out $(STUDY_OUT) -j $(JOBS)

# the delay-line study: Eq. 2 against a 20-stage chain of one cell at every locked corner, from the
# libraries in build/lib
PULSE_OUT ?= build/study/pulse.md
pulse: venv
	$(KERROW) study pulse --run "$(RUN)" --out $(PULSE_OUT) -j $(JOBS)

# the bundled-data stage at the committed N and T_c: its paths by the walk and by OpenSTA against the
# transistor-level stage at every locked corner (C5), and the error budget, from the libraries in build/lib
STAGE_OUT ?= build/study/stage.md
stage: venv
	$(KERROW) study stage --run "$(RUN)" --out $(STAGE_OUT) -j $(JOBS)

# the committed sample and its reports, from the last `make lib` and `make signoff`; every report is
# written before any tracked file changes, so that each names the same clean commit
sample:
	$(KERROW) report refinement --run "make lib" --out build/sample/refinement.md
	$(KERROW) report accuracy --run "make lib signoff" --out build/sample/accuracy.md
	$(KERROW) report sigma --run "make lib" --out build/sample/sigma.md
	$(KERROW) report supply --devices build/study/devices.all.json --study build/study/supply.all.json --out build/sample/supply.md
	$(KERROW) report pulse --study build/study/pulse.json --out build/sample/pulse.md
	$(KERROW) report stage --study build/study/stage.json --sizing designs/stage_sizing.json --out build/sample/stage.md
	mkdir -p lib/ci
	cp build/lib/kerrow__*.lib lib/
	cp build/lib/ci/kerrow__$(LVF_CORNER).lib lib/ci/
	cp build/sample/refinement.md build/sample/accuracy.md build/sample/sigma.md build/sample/supply.md \
	  build/sample/pulse.md build/sample/stage.md reports/

# the tests; tests/test_mapping.py maps onto every library in build/lib, so a library is built first
unit: venv
	$(PY) -m pytest -q --durations=20 tests

# the project's own bound on capacitance, leakage and energy, on every library just written
power:
	for corner in $(CORNERS); do $(KERROW) prove power --corner $$corner -j $(JOBS) || exit 1; done

signoff:
	time signoff run signoff/kerrow.toml

# CI: the libraries written afresh on the committed axes with CI's sample of sigma tables, the
# tests, the own power and sigma checks, the supply study on CI's sample, the delay-line study, the
# stage, signoff whole, then the reports of that run
test: tables
	$(MAKE) unit power prove-sigma
	$(MAKE) study STUDY=ci RUN="make test" STUDY_OUT=build/reports/supply.md
	$(MAKE) pulse RUN="make test" PULSE_OUT=build/reports/pulse.md
	$(MAKE) stage RUN="make test" STAGE_OUT=build/reports/stage.md
	time signoff run signoff/kerrow.toml
	$(KERROW) report accuracy --out build/reports/accuracy.md --run "make test"
	$(KERROW) report sigma --out build/reports/sigma.md --run "make test"

bench: discover
	$(KERROW) bench --corner tt_025C_1v80 --signoff

clean:
	rm -rf build
