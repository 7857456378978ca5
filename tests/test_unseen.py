import json
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.characterise import delay, grid
from kerrow.liberty import reader

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "unseen").glob("*.json"))


def test_there_are_cases():
    assert CASES, "tests/cases/unseen holds no case"


def direct_ns(case, case_deck):
    """The point by a deck that loads the kit's whole section by its .lib line."""
    corner, view, arc, th, text = case_deck(case)
    text = text.replace("\n".join(kit.model_cards(corner.process)), kit.section_lib_line(corner.process))
    assert kit.section_lib_line(corner.process) in text
    deck = delay.ArcDeck(text, corner, arc, th, supply=delay.power_pin(view))
    try:
        return deck.point(case["slew_ns"], case["load_pf"])[case["table"]]
    finally:
        deck.close()


@pytest.mark.parametrize("case_file", CASES, ids=[c.stem for c in CASES])
def test_unseen_point_within_m5(case_file, case_deck):
    """A point the tables never saw against a direct run, within the M5 bound."""
    case = json.loads(case_file.read_text())
    lib = ROOT / "lib" / f"kerrow__{case['corner']}.lib"
    tables = reader.read_tables(lib, kit.full_name(case["cell"]))
    table = tables[(case["pin"], case["related_pin"], case["timing_sense"], case["when"], case["table"])]
    assert case["slew_ns"] not in table.index_1 and case["load_pf"] not in table.index_2
    ours = table.lookup(case["slew_ns"], case["load_pf"])
    direct = direct_ns(case, case_deck)
    bound = grid.m5_bound_ns(direct)
    print(f"{case_file.stem}: table {ours * 1e3:.2f} ps, ngspice {direct * 1e3:.2f} ps, "
          f"{abs(ours - direct) / bound:.2f} of the M5 bound")
    assert abs(ours - direct) <= bound
