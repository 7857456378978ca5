# Kerrow: thin targets over the `kerrow` command. `make lib` is the main job; `make test` is CI's.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KERROW := $(PY) -m kerrow.cli
JOBS ?= $(shell nproc)
CELLS := a21oi_1 o2bb2a_2 mux2i_1 xnor2_1 maj3_4 buf_8 inv_1 nand2_1
# Cells written into the Liberty so far (issue order); the rest stand in signoff/pending.
LIB_CELLS := a21oi_1 buf_8
CORNER := tt_025C_1v80

.PHONY: venv discover prove lib unit ci test bench signoff clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

discover: venv
	$(KERROW) discover --quiet $(CELLS)

prove: discover
	$(KERROW) prove discovery

lib: prove
	$(KERROW) build --corner $(CORNER) --cells $(LIB_CELLS) -j $(JOBS)

unit: venv
	$(PY) -m pytest -q tests

signoff: lib
	signoff run signoff/kerrow.toml

# CI: unit tests, discovery and its proof, the Liberty written afresh, then signoff whole.
test: unit lib
	signoff run signoff/kerrow.toml

bench: discover
	$(KERROW) bench --corner $(CORNER)

clean:
	rm -rf build
