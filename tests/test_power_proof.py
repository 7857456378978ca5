import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from kerrow import corners, kit
from kerrow.characterise import power_proof as pp

CASES = Path(__file__).parent / "cases" / "power_proof"
HAND = CASES / "handbuf.lib"
INV = CASES / "inv_1.lib"
TT = corners.corner("tt_025C_1v80")
PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    (folder / "handbuf.json").write_text(json.dumps({"cell": "handbuf", "file": str(CASES / "handbuf.sp")}))
    (folder / "inv_1.json").write_text(json.dumps({"cell": kit.full_name("inv_1"), "file": str(kit.spice_file())}))
    return folder


def arguments(lib, views, run_root, cells=None):
    return SimpleNamespace(corner=TT.name, lib=str(lib), cells=cells, discovery=str(views), jobs=2,
                           run_root=str(run_root))


def variant(tmp_path, case, old, new):
    text = case.read_text()
    assert re.search(old, text, re.S), old
    path = tmp_path / case.name
    path.write_text(re.sub(old, new, text, flags=re.S))
    return path


def found(checks, figure):
    hits = [c for c in checks if c.figure.startswith(figure) or c.group.startswith(figure)]
    assert hits, f"no check {figure} in {[(c.group, c.figure) for c in checks]}"
    return hits[0]


def two_input_bench(function):
    return pp.Bench("twoin", "", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), PG, ("A", "B"), {"Y": function}, TT)


# bounds

@pytest.mark.parametrize("bound, floor", [(pp.CAPACITANCE_BOUND, 0.0), (pp.LEAKAGE_BOUND, 0.0),
                                          (pp.ENERGY_BOUND, pp.ENERGY_FLOOR_PJ)])
@pytest.mark.parametrize("liberty_high", [True, False])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_each_bound_just_inside_and_just_past_either_way(bound, floor, liberty_high, sign):
    second = sign * 1.0     # a figure far above the floor: the ratio alone decides
    for factor, agrees in ((bound * 0.999, True), (bound * 1.001, False)):
        liberty = second * factor if liberty_high else second / factor
        assert pp.within(liberty, second, bound, floor) is agrees


def test_energy_floor_decides_small_and_opposite_figures():
    floor = pp.ENERGY_FLOOR_PJ
    assert pp.within(0.0, 0.999 * floor, pp.ENERGY_BOUND, floor)
    assert not pp.within(0.0, 1.001 * floor, pp.ENERGY_BOUND, floor)
    assert pp.within(-0.4 * floor, 0.599 * floor, pp.ENERGY_BOUND, floor)
    assert not pp.within(-0.4 * floor, 0.601 * floor, pp.ENERGY_BOUND, floor)
    assert not pp.within(0.001, -0.001, pp.ENERGY_BOUND)


# the file

def test_lookup_point_lies_inside_the_last_interval_of_both_axes():
    facts = pp.read_facts(INV, TT)
    _, _, outputs = pp.pins_of(pp.read_cell(INV, kit.full_name("inv_1")), "inv_1")
    group = outputs["Y"].get_groups("internal_power")[0]
    rise, slew_at, load_at = pp.table(group.get_groups("rise_power")[0], facts, "rise_power")
    slew, load = pp.last_midpoint(rise.index_1, "index_1"), pp.last_midpoint(rise.index_2, "index_2")
    assert (slew_at, load_at) == (0, 1)
    assert rise.index_1[-2] < slew < rise.index_1[-1] and rise.index_2[-2] < load < rise.index_2[-1]
    # the mean of the last interval's four corners, by hand
    assert rise.lookup(slew, load) == pytest.approx((0.0414 + 0.1076 + 0.0425 + 0.1069) / 4)
    fall, slew_at, load_at = pp.table(group.get_groups("fall_power")[0], facts, "fall_power")
    assert (slew_at, load_at) == (1, 0)
    with pytest.raises(pp.ProofError, match="one point"):
        pp.last_midpoint([0.2], "index_1")
    # the first point takes each index's own first entry, load first on the fall table
    assert (pp.first_point(fall.index_1, "index_1"), pp.first_point(fall.index_2, "index_2")) == (0.002, 0.05)
    assert fall.lookup(0.002, 0.05) == pytest.approx(-0.00263)
    with pytest.raises(pp.ProofError, match="empty index"):
        pp.first_point([], "index_1")


def test_missing_liberty_file_fails(views, tmp_path, capsys):
    assert pp.main(arguments(tmp_path / "kerrow__tt_025C_1v80.lib", views, tmp_path)) == 1
    assert "FAIL" in capsys.readouterr().out


def test_header_of_another_corner_or_unit_fails(tmp_path):
    with pytest.raises(pp.ProofError, match="nom_voltage"):
        pp.read_facts(HAND, corners.corner("ss_100C_1v60"))
    with pytest.raises(pp.ProofError, match="leakage_power_unit"):
        pp.read_facts(variant(tmp_path, HAND, '"1nW"', '"1pW"'), TT)


@pytest.mark.parametrize("old, new, figure, problem", [
    (r"leakage_power \(\)", "unknown_power ()", "leakage_power", "no group"),
    (r"internal_power \(\)", "unknown_power ()", "internal_power", "no internal_power group"),
    (r"fall_power \(", "unknown_power (", "fall_power", "0 tables"),
    (r"rise_capacitance : 0.002;", "", "rise_capacitance", "found 0"),
    (r"cell_leakage_power : 3.24;", "", "cell", "found 0"),
])
def test_missing_group_or_value_fails(views, tmp_path, old, new, figure, problem):
    checks = pp.plan(variant(tmp_path, HAND, old, new), TT.name, None, views)
    check = found(checks, figure)
    assert problem in check.problem and pp.settle(check, {}, {}) == "FAIL"


@pytest.mark.parametrize("old, new, figure", [
    (r"rise_capacitance : 0.002;", "rise_capacitance : 0.00x2;", "rise_capacitance"),
    (r'"0.0320, 0.0650"', '"0.0320, O.0650"', "rise_power"),
    (r'when : "!A";', 'when : "!A&";', "leakage_power 2"),
    (r'function : "\(A\)";', 'function : "(A";', "cell"),
])
def test_garbled_value_fails(views, tmp_path, old, new, figure):
    checks = pp.plan(variant(tmp_path, HAND, old, new), TT.name, None, views)
    failed = [c for c in checks if c.problem]
    assert any(figure in (c.group, c.figure.split(" ")[0]) for c in failed), [c.problem for c in failed]
    assert all(pp.settle(c, {}, {}) == "FAIL" for c in failed)


def test_cell_asked_for_but_not_written_fails(views):
    checks = pp.plan(HAND, TT.name, ["inv_1"], views)
    assert ("inv_1", "not in the Liberty file") in [(c.cell, c.problem) for c in checks]
    assert "handbuf" not in [c.cell for c in checks] and {pp.settle(c, {}, {}) for c in checks} == {"FAIL"}


# states

LEAKAGE = {"A&B": 4.0, "!A&B": 1.0, "A&!B": 3.0, "!A&!B": 2.0}


@pytest.mark.parametrize("order", [list(LEAKAGE), list(reversed(LEAKAGE))])
def test_leakage_takes_least_greatest_and_between_in_either_order(order):
    text = "".join(f'leakage_power () {{ value : {LEAKAGE[w]}; when : "{w}"; }}\n' for w in order)
    group = parse_liberty(f'cell ("twoin") {{\n{text}cell_leakage_power : 2.5;\n}}')
    checks = pp.leakage_checks(two_input_bench("!(A&B)"), group)
    judged = {c.group: c.liberty for c in checks if c.runs}
    assert judged == {"leakage_power when !A&B": 1.0, "leakage_power when A&!B": 3.0, "leakage_power when A&B": 4.0}
    assert pp.settle(checks[-1], {}, {}) == "ok"


def test_leakage_when_of_two_vectors_or_too_few_states_fails():
    text = 'leakage_power () { value : 1; when : "A"; }\nleakage_power () { value : 2; when : "!A&B"; }\n'
    checks = pp.leakage_checks(two_input_bench("!(A&B)"), parse_liberty(f'cell ("twoin") {{\n{text}}}'))
    problems = " ".join(c.problem or "" for c in checks)
    assert "names 2 input vectors" in problems and "1 distinct of 4" in problems


def test_power_group_states_follow_the_function():
    def group(text):
        return parse_liberty(f"internal_power () {{ {text} }}")
    bench = two_input_bench("A&B")
    assert pp.group_states(bench, "B", group('when : "!A";'), "B", output=False)[2] == [{"A": 0}]
    with pytest.raises(pp.ProofError, match="whose energy is that output's"):
        pp.group_states(bench, "B", group('when : "A";'), "B", output=False)
    assert pp.group_states(bench, "Y", group('related_pin : "A";'), "Y", output=True)[2] == [{"B": 1}]
    with pytest.raises(pp.ProofError, match="does not move Y"):
        pp.group_states(bench, "Y", group('related_pin : "A"; when : "!B | B";'), "Y", output=True)
    both = pp.group_states(two_input_bench("A^B"), "Y", group('related_pin : "A"; when : "(!B) | (B)";'), "Y",
                           output=True)
    assert both[2] == [{"B": 0}, {"B": 1}]


def test_failed_run_fails_its_checks(views, monkeypatch):
    monkeypatch.setattr(pp, "run_all", lambda runs, *_: ({}, {run.name: "ngspice: no convergence" for run in runs}))
    checks = pp.plan(HAND, TT.name, None, views)
    verdicts, _ = pp.judge(checks)
    assert {v for c, v in zip(checks, verdicts) if c.runs} == {"FAIL"}
    assert "no convergence" in found(checks, "rise_power").problem


# second routes in ngspice

def test_hand_cell_gives_the_figures_of_its_elements(views, tmp_path, capsys):
    """handbuf.sp: Cin 2 fF on A, 1 Gohm across the supply, Cint 5 fF on X behind switches that never
    conduct together; a factor of 2 or a swapped edge misses each of these by far."""
    assert pp.main(arguments(HAND, views, tmp_path)) == 0
    assert "10 checks, 10 within bounds" in capsys.readouterr().out
    checks = pp.plan(HAND, TT.name, None, views)
    verdicts, results = pp.judge(checks, 2, tmp_path)
    assert verdicts == ["ok"] * len(checks)
    vdd = TT.vdd
    assert found(checks, "rise_capacitance").second == pytest.approx(0.002, rel=0.002)
    assert found(checks, "fall_capacitance").second == pytest.approx(0.002, rel=0.002)
    assert found(checks, "leakage_power when A").second == pytest.approx(vdd ** 2, rel=1e-3)   # vdd^2 / 1 Gohm, nW
    # Cint vdd^2 and half the 0.02 pF load's C vdd^2 on the rise, less that half on the fall (pJ)
    assert found(checks, "rise_power at 0.4 ns").second == pytest.approx((0.005 + 0.01) * vdd ** 2, rel=0.002)
    assert found(checks, "fall_power at 0.4 ns").second == pytest.approx(-0.01 * vdd ** 2, rel=0.002)
    # the first grid point, 0.2 ns into 0.01 pF
    assert found(checks, "rise_power at 0.2 ns").second == pytest.approx((0.005 + 0.005) * vdd ** 2, rel=0.002)
    assert found(checks, "fall_power at 0.2 ns").second == pytest.approx(-0.005 * vdd ** 2, rel=0.002)
    assert all(r["cpu_s"] > 0 for r in results.values())


def test_inv_1_misses_are_printed_with_their_ratios(views, tmp_path, capsys):
    """inv_1.lib holds figures near twice or half of inv_1's at tt, each item off by a clear factor."""
    assert pp.main(arguments(INV, views, tmp_path)) == 1
    out = capsys.readouterr().out
    expected = [("rise_capacitance", 2), ("fall_capacitance", 0.5), (" capacitance ", 2), ("when A ", 2),
                ("when !A ", 0.5), ("rise_power at 0.4 ns, 0.02 pF", 2), ("fall_power at 0.4 ns, 0.02 pF", 0.5),
                ("rise_power at 0.05 ns, 0.002 pF", 2), ("fall_power at 0.05 ns, 0.002 pF", 0.5)]
    for key, factor in expected:
        words = next(ln for ln in out.splitlines() if ln.startswith("inv_1 ") and key in ln).split()
        assert words[-1] == "MISS" and float(words[-2]) == pytest.approx(factor, rel=0.05), key
    assert re.search(r"cell_leakage_power .* 1\.0000  ok$", out, re.M)
    assert "10 checks, 1 within bounds, 9 missed, 0 failed" in out
