import json
import os
import shutil
import sys
from pathlib import Path

from kerrow import tools
from kerrow.liberty.reader import read_tables

REPO = Path(__file__).parents[1]
FAULTS = Path(__file__).parent / "faults"
CELL = "sky130_fd_sc_hd__inv_1"
SIGMA_KINDS = ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall", "ocv_sigma_fall_transition")

# runs in a fresh interpreter so that the copy's kerrow, not the tree's, is the one imported
WRITE_SCRIPT = """
import json, sys
import kerrow
from kerrow import kit
from kerrow.corners import corner
from kerrow.liberty.header import read_header
from kerrow.liberty.writer import write_library
cells = json.loads(open(sys.argv[1]).read())
header = read_header(kit.liberty_file("tt_025C_1v80"))
write_library(sys.argv[2], header, corner("tt_025C_1v80"), cells, "kerrow fault patch test")
print("kerrow_from", kerrow.__file__)
"""


def _sigma_inverter():
    slews, loads = [0.02, 0.3], [0.001, 0.04]
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "when": None, "index_1": slews, "index_2": loads,
           "sigma_index_1": slews, "sigma_index_2": loads}
    for n, kind in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
        arc[kind] = [[0.02 + 0.01 * n + 0.1 * i + 0.5 * j for j in range(2)] for i in range(2)]
    # unequal sigmas below 1 ns and one above, which squaring lowers and raises
    for n, kind in enumerate(SIGMA_KINDS):
        arc[kind] = [[0.0031 * (n + 1) + 0.7 * i + 0.0007 * j for j in range(2)] for i in range(2)]
    arc["ocv_sigma_cell_fall"][1][1] = 1.25
    return {"name": CELL, "area": 3.7536, "pg_pins": {"VGND": "primary_ground", "VPWR": "primary_power"},
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.0024, "rise_capacitance": 0.0025,
                      "fall_capacitance": 0.0023},
                     {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.04,
                      "timing": [arc]}]}


def _copy(tmp_path, name):
    root = tmp_path / name
    shutil.copytree(REPO / "kerrow", root / "kerrow", ignore=shutil.ignore_patterns("__pycache__"))
    return root


def _write(root, tmp_path, cell):
    cells = tmp_path / "cells.json"
    cells.write_text(json.dumps([cell]))
    library = root / "kerrow__tt_025C_1v80.lib"
    run = tools.run([sys.executable, "-c", WRITE_SCRIPT, str(cells), str(library)], cwd=root,
                    capture_output=True, text=True, wait_s=120, env={**os.environ, "PYTHONPATH": str(root)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"kerrow_from {root / 'kerrow' / '__init__.py'}" in run.stdout, run.stdout
    return read_tables(library, CELL)


def _sigmas(tables):
    return {kind: tables[("Y", "A", "negative_unate", None, kind)].values for kind in SIGMA_KINDS}


def test_sigma_as_variance_writes_the_square(tmp_path):
    tree_writer = (REPO / "kerrow" / "liberty" / "writer.py").read_bytes()
    cell = _sigma_inverter()
    plain = _copy(tmp_path, "plain")
    faulty = _copy(tmp_path, "faulty")
    run = tools.run(["patch", "-p1", "--fuzz=0", "--batch", "--no-backup-if-mismatch",
                     "-i", str(FAULTS / "sigma_as_variance.patch")], cwd=faulty, capture_output=True, text=True,
                    wait_s=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == "patching file kerrow/liberty/writer.py", run.stdout + run.stderr
    assert not list(faulty.rglob("*.rej"))

    written = _sigmas(_write(plain, tmp_path, cell))
    squared = _sigmas(_write(faulty, tmp_path, cell))
    arc = cell["pins"][1]["timing"][0]
    for kind in SIGMA_KINDS:
        assert written[kind] == [[float("%.10g" % sigma) for sigma in row] for row in arc[kind]], kind
        assert squared[kind] == [[float("%.10g" % (sigma * sigma)) for sigma in row] for row in arc[kind]], kind
    assert (REPO / "kerrow" / "liberty" / "writer.py").read_bytes() == tree_writer
