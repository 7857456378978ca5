import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
ITEMS = ["D1", "D2", "D3", "D4", "D5", "D6", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8",
         "Y1", "Y2", "Y3", "Y4", "F1", "F2", "F3", "C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "N1"]
# Built items, each with what shows it.
BUILT = {
    "D1": "tests/test_discovery.py (CCCs of the eight cells)",
    "D2": "tests/test_discovery.py (DR-2 renamed and swapped netlists)",
    "D3": "tests/test_discovery.py, kerrow prove discovery",
    "D4": "tests/test_discovery.py, kerrow prove discovery",
    "D5": "the eight cells discovered and proved; those not yet written stand here by name",
    "D6": "tests/test_proof.py and `kerrow prove discovery` in make lib",
    "M1": "the three corners' headers (tests/test_liberty_header.py) and grid refinement (tests/test_grid.py, make lib)",
    "M7": "`kerrow report accuracy` in make test (tests/test_report.py)",
    "M8": "leakage, internal power and pin capacitance in every library (tests/test_power.py); "
          "`kerrow prove power` in make test (tests/test_power_proof.py)",
    "C3": "tests/test_mapping.py on every written library, in make test",
    "M4": "signoff's reference check on every written corner (CI)",
    "M5": "signoff's arcs check on every written corner (CI)",
    "C1": "make test writes the Liberty afresh with ngspice on every landing",
    "C2": "signoff's liberty check and tests/test_writer.py",
    "C6": "signoff run, whole, in make test",
    "C7": ".ci/run wall time on 2 cores, in reports/runtime.md",
    "M2": "ocv_sigma tables in every timing group of lib/kerrow__tt_025C_1v80.lib (tests/test_lib_sample.py, "
          "tests/test_writer.py, tests/test_pocv.py)",
    "M3": "`kerrow montecarlo` in make lib and CI (tests/test_montecarlo.py, tests/test_cache.py)",
    "M6": "`kerrow prove sigma` in make lib and CI (tests/test_sigma_proof.py)",
    "F1": "tests/faults/sigma_as_variance.patch, a [[fault]] in signoff/kerrow.toml (tests/test_fault_patches.py)",
    "Y1": "`kerrow study supply` in make lib (every arc) and make test (CI's sample), reports/supply.md "
          "(tests/test_supply.py, tests/test_devices.py)",
    "C4": "the Eq. 1 fit played back against direct ngspice runs in `kerrow study supply` (tests/test_supply.py)",
    "Y2": "`kerrow study pulse` in make lib and make test at every locked corner, reports/pulse.md "
          "(tests/test_pulse.py)",
    "F2": "tests/faults/eq2_sum.patch, a [[fault]] in signoff/kerrow.toml whose command runs the Eq. 2 "
          "hand-calculation tests of tests/test_pulse.py",
    "C5": "`kerrow study stage` in make lib and make test at every locked corner, reports/stage.md "
          "(tests/test_stage_walk.py, tests/test_sta_report.py, tests/test_stage_study.py)",
}
# Accuracy gates never stand in pending; an unbuilt one is named in the row of the part it gates.
GATES = {"M4", "M5", "M6", "C5", "Y3"}
GATED_WITH = {"Y3": "spec:stage"}


def rows(text):
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise ValueError(f"signoff/pending:{number}: {parts[0]} has no reason of three words or more")
        if parts[0] in found:
            raise ValueError(f"signoff/pending:{number}: {parts[0]} is listed twice")
        found[parts[0]] = parts[1]
    return found


@pytest.fixture(scope="module")
def pending():
    return rows(PENDING.read_text())


@pytest.fixture(scope="module")
def config():
    with open(ROOT / "signoff" / "kerrow.toml", "rb") as f:
        own = tomllib.load(f)
    with open(ROOT / "signoff" / "kerrow.limits.toml", "rb") as f:
        locked = tomllib.load(f)
    return own, locked


def written_cells(corner):
    """Cells of the committed sample's Liberty at a corner; CI writes the same cells afresh."""
    path = ROOT / "lib" / f"kerrow__{corner}.lib"
    if not path.exists():
        return set()
    return set(re.findall(r'^\s*cell \("([^"]+)"\)', path.read_text(), re.M))


def test_a_row_without_reason_or_twice_fails():
    with pytest.raises(ValueError, match="three words"):
        rows("spec:M2   not built\n")
    with pytest.raises(ValueError, match="twice"):
        rows("spec:M2   is not built yet\nspec:M2   is not built yet\n")


def test_no_accuracy_gate_stands_in_pending(pending):
    for key in pending:
        item = key.split(":", 1)[1] if ":" in key else key
        assert item.split("-")[0] not in GATES, f"{key}: an accuracy gate may not stand in pending"


def test_every_unbuilt_item_stands_in_pending(pending):
    keys = set(pending)
    for item in ITEMS:
        if item in BUILT:
            assert not any(k in (f"spec:{item}", f"fault:{item}") for k in keys), f"{item} is built but listed"
            continue
        if item in GATED_WITH:
            assert GATED_WITH[item] in keys and item in pending[GATED_WITH[item]], \
                f"unbuilt gate {item} must be named in the row {GATED_WITH[item]}"
            continue
        assert any(k.split(":")[1].split("-")[0] == item for k in keys if k.startswith(("spec:", "fault:"))), \
            f"{item} is neither built nor listed"


def test_cells_stand_in_pending_exactly_when_not_written(pending, config):
    own, _ = config
    for corner in (c["name"] for c in own["corner"] if c.get("lib")):
        written = written_cells(corner)
        assert written, f"lib/kerrow__{corner}.lib is missing or holds no cell"
        for cell in own["library"]["cells"]:
            key = f"kerrow:liberty:{cell}/{corner}/present"
            assert (key in pending) == (cell not in written), \
                f"{cell} at {corner}: written {cell in written}, listed {key in pending}"


def test_corners_without_lib_stand_in_pending(pending, config):
    own, locked = config
    with_lib = {c["name"] for c in own.get("corner", []) if c.get("lib")}
    for corner in locked["corner"]:
        key = f"kerrow:liberty:{corner['name']}/present"
        assert (key in pending) == (corner["name"] not in with_lib), corner["name"]


def test_left_out_sigma_tables_stand_in_pending_exactly_when_the_tt_sample_lacks_them(pending):
    path = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
    text = path.read_text()
    kinds = {"delay": "ocv_sigma_cell_rise", "transition": "ocv_sigma_rise_transition"}
    for cell in written_cells("tt_025C_1v80"):
        body = text[text.index(f'cell ("{cell}")'):]
        body = body[:body.find('\n    cell (', 1) if '\n    cell (' in body[1:] else len(body)]
        short = cell.split("__", 1)[1]
        for kind, table in kinds.items():
            key = f"lvf:{short}/{kind}"
            assert (key in pending) == (table not in body), \
                f"{short} {kind} sigma: written {table in body}, listed {key in pending}"

