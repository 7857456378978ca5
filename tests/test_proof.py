import copy

import pytest
from liberty.types import EscapedString

from kerrow import kit
from kerrow.discovery import discover, proof


@pytest.fixture(scope="module")
def kit_and_views(tmp_path_factory):
    out = tmp_path_factory.mktemp("proof")
    groups = proof.kit_cells([kit.full_name(c) for c in proof.CELLS])
    return {c: (discover(c, out_dir=out), groups[kit.full_name(c)]) for c in proof.CELLS}


def test_eight_cells_match_the_kit(tmp_path, capsys):
    assert proof.main(list(proof.CELLS), out_dir=tmp_path) == 0
    printed = capsys.readouterr().out
    assert "proof: 8 cells, 0 mismatches" in printed
    assert printed.count(", 0 with when") == 8   # the kit writes no when in these cells' timing groups


def test_changed_function_is_printed(kit_and_views):
    view, group = copy.deepcopy(kit_and_views["a21oi_1"][0]), kit_and_views["a21oi_1"][1]
    view["functions"]["Y"] = "(!A1&!B1)"
    assert proof.compare(view, group) == [
        "a21oi_1 Y -: function '(!A1&!B1) | (!A2&!B1)' in the kit, '(!A1&!B1)' by discovery"]


def test_flipped_sense_is_printed_both_ways(kit_and_views):
    view, group = copy.deepcopy(kit_and_views["maj3_4"][0]), kit_and_views["maj3_4"][1]
    view["arcs"][0]["timing_sense"] = "negative_unate"
    assert proof.compare(view, group) == [
        "maj3_4 X A->X negative_unate: found by discovery, not in the kit",
        "maj3_4 X A->X positive_unate: in the kit, not found by discovery"]


def test_pg_type_and_direction_are_printed(kit_and_views):
    view, group = copy.deepcopy(kit_and_views["inv_1"][0]), kit_and_views["inv_1"][1]
    view["pg_pins"]["VNB"] = "nwell"
    view["inputs"], view["outputs"] = [], ["A", "Y"]
    view["functions"]["A"], view["truth"]["A"] = "0", []
    lines = proof.compare(view, group)
    assert "inv_1 VNB -: pg_type pwell in the kit, nwell by discovery" in lines
    assert "inv_1 A -: direction input in the kit, output by discovery" in lines


def kit_with_when(group, pin, sense, when):
    changed = copy.deepcopy(group)
    for timing in changed.get_group("pin", "Y").get_groups("timing"):
        if timing["related_pin"].value == pin and timing["timing_sense"].value == sense:
            timing["when"] = EscapedString(when)
    return changed


@pytest.mark.parametrize("when, mismatches", [("A2&!B1", 0), ("!B1 A2", 0), ("!(B1 | !A2)", 0),
                                              ("A2", 1), ("A2&B1", 1)])
def test_when_compared_by_truth_set(kit_and_views, when, mismatches):
    view, group = kit_and_views["a21oi_1"]
    lines = proof.compare(view, kit_with_when(group, "A1", "negative_unate", when))
    assert len(lines) == mismatches
    assert all(line.startswith("a21oi_1 Y A1->Y negative_unate: when states differ") for line in lines)


def test_garbled_kit_when_is_a_mismatch(kit_and_views):
    view, group = kit_and_views["a21oi_1"]
    lines = proof.compare(view, kit_with_when(group, "A1", "negative_unate", "A2&(B1"))
    assert lines and "cannot be evaluated" in lines[0]


def test_main_fails_on_any_mismatch(monkeypatch, kit_and_views, tmp_path, capsys):
    def wrong(cell, kit, out_dir):
        view = copy.deepcopy(kit_and_views[cell][0])
        view["functions"][view["outputs"][0]] = "1"
        return view
    monkeypatch.setattr(proof, "discover", wrong)
    assert proof.main(["inv_1", "nand2_1"], out_dir=tmp_path) == 1
    printed = capsys.readouterr().out
    assert "inv_1 Y -: function" in printed and "nand2_1 Y -: function" in printed


def test_cell_missing_from_the_kit_liberty_raises():
    with pytest.raises(proof.ProofError, match="case_absent"):
        proof.cut_cells('cell ("sky130_fd_sc_hd__inv_1") { }', ["sky130_fd_sc_hd__case_absent"])


def test_unclosed_cell_group_raises():
    with pytest.raises(proof.ProofError, match="never closes"):
        proof.cut_cells('cell ("x") { pin ("A") { /* } */ direction : "}"; }', ["x"])


def test_unknown_kit_raises_naming_it(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        proof.main(["inv_1"], kit_name="nokit", out_dir=tmp_path)
