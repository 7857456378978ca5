"""Library delays where the input ramp is long beside the output edge, against the same deck at a
step ceiling of an eightieth of the output slew or, where smaller, half an M5 bound of the delay
(1 ps at the bound's floor)."""
import json
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.characterise import delay, grid
from kerrow.liberty import reader

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "fine_step").glob("*.json"))
FINE_STEPS_PER_EDGE = 80
FINE_BOUNDS_PER_STEP = 0.5


def test_there_are_cases():
    assert CASES, "tests/cases/fine_step holds no case"


def fine_ns(case, case_deck, monkeypatch):
    """The point by the library's own deck at the fine step ceiling."""
    corner, _, arc, th, text = case_deck(case)
    monkeypatch.setattr(delay, "STEPS_PER_EDGE", FINE_STEPS_PER_EDGE)
    monkeypatch.setattr(delay, "BOUNDS_PER_STEP", FINE_BOUNDS_PER_STEP)
    deck = delay.ArcDeck(text, corner, arc, th, supply=None)
    try:
        return deck.point(case["slew_ns"], case["load_pf"])[case["table"]]
    finally:
        deck.close()


@pytest.mark.parametrize("case_file", CASES, ids=[c.stem for c in CASES])
def test_table_within_m5_of_a_finely_stepped_run(case_file, case_deck, monkeypatch):
    case = json.loads(case_file.read_text())
    lib = ROOT / "lib" / f"kerrow__{case['corner']}.lib"
    tables = reader.read_tables(lib, kit.full_name(case["cell"]))
    table = tables[(case["pin"], case["related_pin"], case["timing_sense"], case["when"], case["table"])]
    ours = table.lookup(case["slew_ns"], case["load_pf"])
    fine = fine_ns(case, case_deck, monkeypatch)
    bound = grid.m5_bound_ns(fine)
    print(f"{case_file.stem}: table {ours * 1e3:.2f} ps, fine step {fine * 1e3:.2f} ps, "
          f"{abs(ours - fine) / bound:.2f} of the M5 bound")
    assert abs(ours - fine) <= bound
