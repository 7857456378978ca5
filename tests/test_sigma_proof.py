import json
from types import SimpleNamespace

import pytest

from kerrow.variation import sigma_proof as sp
from kerrow.liberty.table import Table

CELL = "sky130_fd_sc_hd__a21oi_1"
SLEWS, LOADS = [0.01, 0.5], [0.0005, 0.05]
NLDM_SLEWS, NLDM_LOADS = [0.01, 0.1, 0.5], [0.0005, 0.005, 0.05]
OFF_POINT = (0.1, 0.005)
FIRST, SECOND = "!A1&A2", "A1&!A2"
STATES = [("A1", None), ("B1", FIRST), ("B1", SECOND)]
GROUPS = STATES + [("B1", None)]
BASE_NS = {("A1", None): 0.004, ("B1", FIRST): 0.005, ("B1", SECOND): 0.008}
CORNERS = [[1.0, 1.7], [1.3, 2.6]]
SCALE = dict(zip(sp.EDGES, (1.0, 1.1, 1.2, 1.3)))


def reference_rows():
    return {(related, when, edge): [[BASE_NS[related, when] * SCALE[edge] * c for c in row] for row in CORNERS]
            for related, when in STATES for edge in sp.EDGES}


def written_rows(references, held):
    """Each group's ocv tables as a right writer puts them; B1's group without when holds `held`'s."""
    rows = {(related, when, f"ocv_sigma_{edge}"): values for (related, when, edge), values in references.items()}
    for edge in sp.EDGES:
        rows["B1", None, f"ocv_sigma_{edge}"] = references["B1", held, edge]
    return rows


def delay_ns(when, slower, slew_ns, load_pf):
    return (1.2 if when == slower else 1.0) * (0.02 + 0.5 * slew_ns + 3.0 * load_pf)


def table_text(kind, slews, loads, rows):
    def listed(values):
        return '"' + ", ".join(f"{v:.10g}" for v in values) + '"'
    lines = [f'{kind} ("case_table") {{']
    if kind.startswith("ocv_sigma_"):
        lines.append('sigma_type : "early_and_late";')
    lines += [f"index_1 ({listed(slews)});", f"index_2 ({listed(loads)});",
              "values (" + ", \\\n".join(listed(row) for row in rows) + ");", "}"]
    return lines


def write_liberty(path, ocv, slower):
    lines = ['library ("case") {', 'time_unit : "1ns";', "capacitive_load_unit (1, pf);",
             f'cell ("{CELL}") {{', 'pin ("Y") {', 'direction : "output";', 'function : "!((A1&A2)|B1)";']
    for related, when in GROUPS:
        lines += ["timing () {", f'related_pin : "{related}";', 'timing_sense : "negative_unate";']
        lines += [f'when : "{when}";'] if when else []
        nldm = [[delay_ns(when, slower, s, c) for c in NLDM_LOADS] for s in NLDM_SLEWS]
        for kind in sp.EDGES:
            lines += table_text(kind, NLDM_SLEWS, NLDM_LOADS, nldm)
        for kind in sp.OCV_KINDS:
            if (related, when, kind) in ocv:
                lines += table_text(kind, SLEWS, LOADS, ocv[related, when, kind])
        lines.append("}")
    path.write_text("\n".join(lines + ["}", "}", "}"]) + "\n")


def write_sigma(path, references, off_share=1.1, lvf_groups=GROUPS, off_related=("A1",)):
    entries = []
    for (related, when, edge), rows in references.items():
        arc = {"cell": CELL, "pin": "Y", "related_pin": related, "timing_sense": "negative_unate", "when": when,
               "table": edge}
        for i, slew_ns in enumerate(SLEWS):
            for j, load_pf in enumerate(LOADS):
                entries.append({**arc, "slew_ns": slew_ns, "load_pf": load_pf, "on_grid": True, "library": None,
                                "reference": {"sigma_ns": rows[i][j], "samples": 100}})
        if related in off_related:
            share = off_share[when] if isinstance(off_share, dict) else off_share
            sigma_ns = Table(SLEWS, LOADS, rows).lookup(*OFF_POINT) * share
            entries.append({**arc, "slew_ns": OFF_POINT[0], "load_pf": OFF_POINT[1], "on_grid": False,
                            "library": None, "reference": {"sigma_ns": sigma_ns, "samples": 100}})
    groups = [{"cell": CELL, "pin": "Y", "related_pin": r, "timing_sense": "negative_unate", "when": w}
              for r, w in lvf_groups]
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "sample": "all", "run": "test case",
                                "lvf_groups": groups, "entries": entries}))


def prove(tmp_path, references=None, ocv=None, slower=FIRST, **sigma):
    references = references or reference_rows()
    write_liberty(tmp_path / "case.lib", ocv or written_rows(references, slower), slower)
    write_sigma(tmp_path / "sigma.json", references, **sigma)
    return run(tmp_path)


def run(tmp_path):
    args = SimpleNamespace(lib=tmp_path / "case.lib", sigma=tmp_path / "sigma.json", out=tmp_path / "m6.json")
    code = sp.main(args)
    return code, json.loads(args.out.read_text())


def misses(result):
    return [e for e in result["entries"] if e["miss"]]


def test_right_library_passes(tmp_path):
    code, result = prove(tmp_path)
    assert code == 0 and result["passed"]
    assert result["parts"]["grid"] == {**result["parts"]["grid"], "compared": 64, "misses": 0}
    assert result["parts"]["off_grid"]["compared"] == 4


@pytest.mark.parametrize("reference_ns, offset_ns, passes", [
    (0.010, 0.00249, True), (0.010, 0.00251, False),      # 25% of 10 ps
    (0.001, 0.00049, True), (0.001, 0.00051, False),      # 0.5 ps floor
])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside_and_just_past(tmp_path, reference_ns, offset_ns, passes, sign):
    references = reference_rows()
    references["A1", None, "cell_fall"][1][0] = reference_ns
    ocv = written_rows(references, FIRST)
    ocv["A1", None, "ocv_sigma_cell_fall"] = [row[:] for row in references["A1", None, "cell_fall"]]
    ocv["A1", None, "ocv_sigma_cell_fall"][1][0] = reference_ns + sign * offset_ns
    code, result = prove(tmp_path, references, ocv)
    assert code == (0 if passes else 1)
    if not passes:
        [miss] = misses(result)
        assert (miss["table"], miss["slew_ns"], miss["load_pf"]) == ("ocv_sigma_cell_fall", 0.5, 0.0005)
        assert miss["share"] == pytest.approx(offset_ns / max(0.25 * reference_ns, 0.0005))


@pytest.mark.parametrize("slower", [FIRST, SECOND])
@pytest.mark.parametrize("held", [FIRST, SECOND])
def test_group_without_when_holds_the_slowest_state(tmp_path, slower, held):
    references = reference_rows()
    code, result = prove(tmp_path, references, written_rows(references, held), slower)
    assert code == (0 if held == slower else 1)
    states = {e["state"] for e in result["entries"] if e["related_pin"] == "B1" and e["when"] is None}
    assert states == {slower}


def test_missing_ocv_table_fails(tmp_path):
    ocv = written_rows(reference_rows(), FIRST)
    del ocv["B1", SECOND, "ocv_sigma_fall_transition"]
    code, result = prove(tmp_path, ocv=ocv)
    assert code == 1
    assert [(e["when"], e["table"], e["reason"]) for e in misses(result)] == \
        [(SECOND, "ocv_sigma_fall_transition", "missing table")]


def test_ocv_table_of_a_group_without_reference_fails(tmp_path):
    code, result = prove(tmp_path, lvf_groups=STATES)
    assert code == 1
    assert {e["reason"] for e in misses(result)} == {"no reference for this group"}


def test_off_grid_miss_fails(tmp_path):
    code, result = prove(tmp_path, off_share=1.4)
    assert code == 1
    assert result["parts"]["grid"]["misses"] == 0
    assert result["parts"]["off_grid"]["misses"] == 4
    assert result["parts"]["off_grid"]["worst"]["share"] > 1


def test_garbled_liberty_value_fails(tmp_path):
    prove(tmp_path)
    path = tmp_path / "case.lib"
    text = path.read_text()
    assert text.count('"0.004, ') == 1
    path.write_text(text.replace('"0.004, ', '"0.0O4, '))
    code, result = run(tmp_path)
    assert code == 1 and not result["passed"] and "not a number" in result["failures"][0]


@pytest.mark.parametrize("damage", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-20]),
    lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "entries": []})),
])
def test_missing_or_garbled_or_empty_sigma_file_fails(tmp_path, damage):
    prove(tmp_path)
    damage(tmp_path / "sigma.json")
    code, result = run(tmp_path)
    assert code == 1 and not result["passed"]


def transition_left_out(tmp_path, ocv, listed):
    """The test case with A1's transition sigma left out of the file; the sigma file lists the group's
    tables as `listed` and names the left-out kind."""
    references = reference_rows()
    write_liberty(tmp_path / "case.lib", ocv, FIRST)
    write_sigma(tmp_path / "sigma.json", references)
    data = json.loads((tmp_path / "sigma.json").read_text())
    for group in data["lvf_groups"]:
        if group["related_pin"] == "A1":
            group["tables"] = listed
    data["left_out_tables"] = {"a21oi_1/transition": "misses between sigma points"}
    (tmp_path / "sigma.json").write_text(json.dumps(data))
    return run(tmp_path)


DELAY_PAIR = ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall"]


def test_a_kind_left_out_is_neither_missing_nor_checked_between_points(tmp_path):
    ocv = written_rows(reference_rows(), FIRST)
    for kind in ("ocv_sigma_rise_transition", "ocv_sigma_fall_transition"):
        ocv.pop(("A1", None, kind))
    code, result = transition_left_out(tmp_path, ocv, DELAY_PAIR)
    assert code == 0, misses(result)
    assert result["between_points_of_left_out_tables"] == 2


def test_a_table_the_sigma_file_does_not_list_fails(tmp_path):
    code, result = transition_left_out(tmp_path, written_rows(reference_rows(), FIRST), DELAY_PAIR)
    assert code == 1
    assert {e["reason"] for e in misses(result)} == {"no reference for this group"}


def test_a_listed_table_missing_from_the_file_fails(tmp_path):
    ocv = written_rows(reference_rows(), FIRST)
    ocv.pop(("A1", None, "ocv_sigma_rise_transition"))
    code, result = transition_left_out(tmp_path, ocv, DELAY_PAIR + ["ocv_sigma_rise_transition"])
    assert code == 1 and "missing table" in {e["reason"] for e in misses(result)}


# points the sample's reference run does not measure

def edited(tmp_path, sample, planned, reference=None, edge="cell_fall"):
    """The test case with A1's sigma-grid entries of one table given `reference` and reference_planned."""
    prove(tmp_path)
    path = tmp_path / "sigma.json"
    data = json.loads(path.read_text())
    data["sample"] = sample
    for entry in data["entries"]:
        if entry["related_pin"] == "A1" and entry["table"] == edge and entry["on_grid"]:
            entry.update(reference=reference, reference_planned=planned)
    path.write_text(json.dumps(data))
    return run(tmp_path)


@pytest.mark.parametrize("sample", ["ci", "committed"])
def test_an_entry_ci_s_reference_run_does_not_measure_is_counted_and_not_compared(tmp_path, capsys, sample):
    code, result = edited(tmp_path, sample, False)
    assert code == 0, misses(result)
    assert result["not_measured_by_reference"] == 4
    assert result["parts"]["grid"]["compared"] == 60
    assert not any(e["related_pin"] == "A1" and e["table"] == "ocv_sigma_cell_fall" for e in result["entries"]
                   if e["part"] == "grid")
    assert "4 sigma-grid entries are not measured by this sample's reference run" in capsys.readouterr().out


@pytest.mark.parametrize("sample, planned, reference", [
    ("all", False, None),
    ("ci", False, {"sigma_ns": 0.004, "samples": 100}),
    ("ci", "no", None),
    ("committed", False, {"sigma_ns": 0.004, "samples": 100}),
    ("some", True, None),
])
def test_an_unplanned_entry_outside_ci_or_with_a_value_raises(tmp_path, sample, planned, reference):
    code, result = edited(tmp_path, sample, planned, reference)
    want = "none of 'all', 'ci' and 'committed'" if sample == "some" else "reference_planned"
    assert code == 1 and not result["passed"] and want in result["failures"][0]


def test_a_planned_entry_without_a_reference_value_is_a_miss(tmp_path):
    code, result = edited(tmp_path, "ci", True)
    assert code == 1 and result["not_measured_by_reference"] == 0
    found = misses(result)
    assert len(found) == 4
    assert {(e["related_pin"], e["table"], e["reason"]) for e in found} == \
        {("A1", "ocv_sigma_cell_fall", "no reference value")}


@pytest.mark.parametrize("slower", [FIRST, SECOND])
@pytest.mark.parametrize("bumped, passes", [(1.0, True), (1.5, False)])
def test_group_without_when_is_judged_between_points_against_the_slowest_state(tmp_path, slower, bumped, passes):
    references = reference_rows()
    write_liberty(tmp_path / "case.lib", written_rows(references, slower), slower)
    faster = SECOND if slower == FIRST else FIRST
    write_sigma(tmp_path / "sigma.json", references, off_share={None: 1.0, slower: bumped, faster: 1.0},
                off_related=("A1", "B1"))
    code, result = run(tmp_path)
    default = [e for e in result["entries"] if e["part"] == "off_grid" and e["related_pin"] == "B1"
               and e["when"] is None]
    assert len(default) == 4 and {e["state"] for e in default} == {slower}
    assert all(e["miss"] is not passes for e in default)
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("slower", [FIRST, SECOND])
def test_group_without_when_fails_where_its_state_has_no_reference_between_points(tmp_path, slower):
    references = reference_rows()
    write_liberty(tmp_path / "case.lib", written_rows(references, slower), slower)
    write_sigma(tmp_path / "sigma.json", references, off_share=1.0, off_related=("A1", "B1"))
    data = json.loads((tmp_path / "sigma.json").read_text())
    data["entries"] = [e for e in data["entries"] if e["on_grid"] or e["when"] != slower]
    (tmp_path / "sigma.json").write_text(json.dumps(data))
    code, result = run(tmp_path)
    [default] = [e for e in misses(result) if e["related_pin"] == "B1" and e["when"] is None
                 and e["table"] == "ocv_sigma_cell_rise"]
    assert code == 1 and default["state"] == slower and "no reference value" in default["reason"]


@pytest.mark.parametrize("sample, passes", [("all", False), ("committed", False), ("ci", True)])
def test_a_sample_whose_reference_run_measures_between_points_must_compare_one(tmp_path, sample, passes):
    prove(tmp_path)
    path = tmp_path / "sigma.json"
    data = json.loads(path.read_text())
    data.update(sample=sample, entries=[e for e in data["entries"] if e["on_grid"]])
    path.write_text(json.dumps(data))
    code, result = run(tmp_path)
    assert result["parts"]["off_grid"]["compared"] == 0
    assert (code == 0) == passes
    if not passes:
        assert result["failures"] == [f"no off-grid entry to compare in sample {sample}"]
