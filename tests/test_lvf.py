import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from kerrow import corners, jobs, ngspice
from kerrow.variation import ci_sample, lvf, montecarlo, sigma
from kerrow.liberty import header as libheader
from kerrow.liberty import writer

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
LOADS = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032]


@pytest.fixture(scope="module")
def header():
    found = libheader.read_header(corners.header_liberty(corners.corner(CORNER)))
    slews = libheader.slew_index(found)
    return found, slews, libheader.load_index(0.032, found["delay_template"]["load_points"])


def group(when, slews, loads, delay_ns):
    values = [[delay_ns for _ in loads] for _ in slews]
    return {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "when": when, "index_1": slews,
            "index_2": loads, "cell_rise": values, "cell_fall": values, "rise_transition": values,
            "fall_transition": values}


def estimates(whens, slews, loads, sigma_ns):
    found = {}
    for when in whens:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for s in slews:
                for c in loads:
                    found[("A", "Y", "negative_unate", when, table, s, c)] = sigma.Estimate(
                        sigma_ns[when], sigma_ns[when], 0.0, 0.1, (), (), 100)
    return found


def base_axes(header):
    """Both kinds on the base 4x4 sigma axes: every other point of the header's grid."""
    found, slews, loads = header
    axes = montecarlo.sigma_grid(found, slews, loads)
    return {"delay": axes, "transition": axes}


@pytest.mark.parametrize("slow", ["B", "!B"])
def test_the_group_without_when_takes_the_slowest_state_s_sigma(header, slow):
    found, slews, loads = header
    fast = "!B" if slow == "B" else "B"
    groups = [group(None, slews, loads, 0.2), group(slow, slews, loads, 0.2), group(fast, slews, loads, 0.1)]
    tables = lvf.group_tables(groups[0], groups, estimates(["B", "!B"], slews, loads, {slow: 0.004, fast: 0.001}),
                              base_axes(header))
    assert tables["ocv_sigma_cell_rise"][0][0] == 0.004
    assert tables["ocv_sigma_fall_transition"][-1][-1] == 0.004
    assert len(tables["sigma_index_1"]) == 4 and len(tables["sigma_index_2"]) == 4
    assert len(tables["transition_sigma_index_1"]) == 4 and len(tables["transition_sigma_index_2"]) == 4


def test_a_group_whose_state_was_not_sampled_gets_no_sigma(header):
    found, slews, loads = header
    groups = [group(None, slews, loads, 0.2), group("B", slews, loads, 0.2), group("!B", slews, loads, 0.1)]
    axes = base_axes(header)
    assert lvf.group_tables(groups[0], groups, estimates(["!B"], slews, loads, {"!B": 0.001}), axes) is None
    assert lvf.group_tables(groups[2], groups, estimates(["!B"], slews, loads, {"!B": 0.001}), axes) is not None


class FakeRun:
    """A SampleRun's cells and cached results, for one cell of two devices."""

    run = "library"

    def __init__(self, seeds, failed_entry_seed=None):
        plan = [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "when": "", "side": {},
                 "points": [[0.1, 0.01, {}]]}]
        self.cells = {"inv": {"plans": [plan],
                              "devices": [{"name": f"X{k}", "model": "nfet", "w_um": 1, "l_um": 1, "mult": 1}
                                          for k in range(2)],
                              "decks": {(0, seed): ("", "") for seed in range(1, 101)}}}
        rng = np.random.default_rng(5)
        self.found = {}
        for seed in seeds:
            value = {"cell_rise": 0.1 + rng.normal(0, 0.001), "cell_fall": 0.1, "rise_transition": 0.05,
                     "fall_transition": 0.05}
            if seed == failed_entry_seed:
                value = {"error": "no complete run"}
            self.found[seed] = {"delvto_v": list(rng.normal(0, 0.03, 2)), "values": [value]}

    def names(self, name):
        return [entry for plan in self.cells[name]["plans"] for entry in montecarlo.entry_names(plan)]

    def results(self, name):
        return self.found


def test_a_missing_sample_and_a_failed_entry_leave_the_cell_out_with_the_count(monkeypatch):
    monkeypatch.setattr(lvf.mismatch, "delvto_sigma_v", lambda *a: 0.03)
    corner = corners.corner(CORNER)
    whole = lvf.CellSigma("inv", {"library": FakeRun(range(1, 101))}, corner)
    assert whole.left_out is None and not whole.missing
    short = lvf.CellSigma("inv", {"library": FakeRun(range(2, 101))}, corner)
    assert short.missing == {"library": [1]} and ": 99" in short.left_out
    failed = lvf.CellSigma("inv", {"library": FakeRun(range(1, 101), failed_entry_seed=7)}, corner)
    assert failed.left_out.startswith("1 entries") and ": 99" in failed.left_out


def test_make_sigma_again_starts_no_ngspice_and_writes_the_same_file(tmp_path, monkeypatch):
    built = ROOT / "build" / "lib"
    needed = [f"cells.{CORNER}.json", f"montecarlo.{CORNER}.json", f"kerrow__{CORNER}.lib"]
    missing = [name for name in needed if not (built / name).exists()]
    assert not missing, f"no sigma step has run in build/lib (missing {missing}): run make tables or make lib"
    for name in needed[:2]:
        shutil.copy(built / name, tmp_path / name)

    def refuse(*args, **kwargs):
        raise AssertionError("the sigma step started ngspice")
    monkeypatch.setattr(ngspice, "Session", refuse)
    monkeypatch.setattr(jobs, "run", refuse)
    args = type("Args", (), dict(corner=CORNER, lib_dir=str(tmp_path), discovery=str(ROOT / "build" / "discovery"),
                                 cache=str(ROOT / "build" / "cache"), committed=str(ROOT / "lib"),
                                 run_root=str(tmp_path / "run")))
    assert lvf.sigma_main(args) == 0
    assert (tmp_path / f"kerrow__{CORNER}.lib").read_text() == (built / f"kerrow__{CORNER}.lib").read_text()
    assert (tmp_path / "ci" / f"kerrow__{CORNER}.lib").read_text() == \
        (built / "ci" / f"kerrow__{CORNER}.lib").read_text()


def test_states_equal_as_written_go_to_the_first_when(header):
    found, slews, loads = header
    groups = [group(None, slews, loads, 0.2), group("B", slews, loads, 0.2), group("!B", slews, loads, 0.2 + 1e-13)]
    tables = lvf.group_tables(groups[0], groups, estimates(["B", "!B"], slews, loads, {"B": 0.004, "!B": 0.001}),
                              base_axes(header))
    assert tables["ocv_sigma_cell_rise"][0][0] == 0.001


def checked(table, share):
    record = {"related_pin": "A", "pin": "Y", "when": None, "table": table, "slew_ns": 0.65, "load_pf": 0.05,
              "reference": {"sigma_ns": 0.002}}
    return record, 0.003, share


@pytest.mark.parametrize("order", [1, -1])
def test_a_kind_missing_between_points_is_left_out_with_its_worst_point(order):
    found = [checked("rise_transition", 1.01), checked("fall_transition", 3.5), checked("cell_rise", 0.99),
             checked("cell_fall", 0.5)][::order]
    left_out = lvf.between_points_left_out({"name": "inv"}, found)
    assert set(left_out) == {"transition"}
    assert "2 of 2" in left_out["transition"] and "worst 3.50 of the bound" in left_out["transition"]
    assert lvf.between_points_left_out({"name": "inv"}, [checked("cell_rise", 1.0)]) == {}


def test_ci_leaves_out_what_the_committed_library_leaves_out(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="no committed library"):
        lvf.committed_axes(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_1")
    full = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
    kinds = {kind for axes in lvf.committed_axes(full, "sky130_fd_sc_hd__buf_8").values() for kind in axes}
    assert kinds == {"delay", "transition"}, f"{full}: buf_8 carries {kinds}"


def test_comment_names_the_states_that_carry_sigma():
    run = "`kerrow montecarlo --corner tt_025C_1v80 --sample all -j 8` at commit abc, 8 cores"
    whole = lvf.sigma_line("Generated by Kerrow.", "all", run)
    ci = lvf.sigma_line("Generated by Kerrow.", "ci", run)
    committed = lvf.sigma_line("Generated by Kerrow.", "committed", run)
    assert "every arc state" in whole and "CI's" not in whole
    assert "every arc state, on the sigma axes of the committed library refined at the centres of final cells" \
        in committed and "CI's" not in committed
    assert ("CI's fixed sample of arc states only (every state of inv_1, maj3_4 C->X when A&!B, xnor2_1 B->Y "
            "when !A)") in ci
    assert ci.startswith("Generated by Kerrow. Sigma tables:") and ci.endswith(f"from {run}.")
    with pytest.raises(montecarlo.MonteCarloError, match="none of"):
        lvf.sigma_line("Generated by Kerrow.", "some", run)


# per-kind sigma axes

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}
INV = "sky130_fd_sc_hd__inv_1"
DISCOVERY = ROOT / "build" / "discovery"


def printed(values):
    return [float(writer.NUMBER % v) for v in values]


def nldm_axes(header):
    """The header's slews and loads as a written table holds them, to 0.1 pF."""
    found, slews, _ = header
    return printed(slews), printed(libheader.load_index(0.1, found["delay_template"]["load_points"]))


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def sigma_at(when, table, s, c):
    # unequal at every point, state and table
    offset = {None: 0.0, "B": 0.0005, "!B": 0.0009}[when] + 0.0001 * TABLES.index(table)
    return 0.001 + offset + 0.01 * s + 0.1 * c


def varied(whens, slews, loads):
    return {("A", "Y", "negative_unate", when, table, s, c): sigma.Estimate(
        sigma_at(when, table, s, c), sigma_at(when, table, s, c), 0.0, 0.1, (), (), 100)
        for when in whens for table in TABLES for s in slews for c in loads}


def inv_cell(slews, loads):
    arc = {k: v for k, v in group(None, slews, loads, 0.05).items() if k != "pin"}
    return {"name": INV, "area": 3.7536, "pg_pins": dict(PG_PINS), "related_bias_pin": dict(BIAS),
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.0024, "rise_capacitance": 0.0025,
                      "fall_capacitance": 0.0023},
                     {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": loads[-1],
                      "timing": [arc]}]}


def refined_axes(header):
    """Delay on the base axes and one more slew, transition on the base axes and one more load."""
    slews, loads = nldm_axes(header)
    base_slews, base_loads = slews[::2], loads[::2]
    return {"delay": (sorted(base_slews + [slews[1]]), base_loads),
            "transition": (base_slews, sorted(base_loads + [loads[3]]))}


def test_delay_and_transition_tables_take_their_own_axes(header):
    slews, loads = nldm_axes(header)
    axes = refined_axes(header)
    groups = [group("B", slews, loads, 0.1)]
    tables = lvf.group_tables(groups[0], groups, varied(["B"], slews, loads), axes)
    assert (tables["sigma_index_1"], tables["sigma_index_2"]) == axes["delay"]
    assert (tables["transition_sigma_index_1"], tables["transition_sigma_index_2"]) == axes["transition"]
    for kind, names in lvf.OCV_KINDS.items():
        kind_slews, kind_loads = axes[kind]
        for name in names:
            table = name.removeprefix("ocv_sigma_")
            assert tables[name] == [[sigma_at("B", table, s, c) for c in kind_loads] for s in kind_slews]
    assert len(tables["ocv_sigma_cell_fall"]) == 5 and len(tables["ocv_sigma_fall_transition"][0]) == 5


@pytest.mark.parametrize("rising", ["B", "!B"])
def test_the_group_without_when_takes_the_slowest_state_on_refined_axes(header, rising):
    slews, loads = nldm_axes(header)
    flat = "!B" if rising == "B" else "B"
    # the rising state is the slower from 0.2823 ns on, the flat one below
    slow_rows = [[0.1 + s for _ in loads] for s in slews]
    groups = [group(None, slews, loads, 0.3), group(flat, slews, loads, 0.3), group(rising, slews, loads, 0.3)]
    for kind in TABLES:
        groups[2][kind] = slow_rows
    axes = {"delay": (sorted(slews[::2] + [slews[3]]), loads[::2]), "transition": (slews, loads[:2])}
    tables = lvf.group_tables(groups[0], groups, varied(["B", "!B"], slews, loads), axes)
    for kind, names in lvf.OCV_KINDS.items():
        kind_slews, kind_loads = axes[kind]
        for name in names:
            table = name.removeprefix("ocv_sigma_")
            expected = [[sigma_at(rising if s > 0.2 else flat, table, s, c) for c in kind_loads] for s in kind_slews]
            assert tables[name] == expected, name


def test_with_sigma_writes_each_kind_on_its_axes_and_leaves_out_a_kind(tmp_path, header):
    found, _, _ = header
    slews, loads = nldm_axes(header)
    cell = inv_cell(slews, loads)
    key = ("A", "Y", "negative_unate")
    axes = refined_axes(header)
    full, filled = lvf.with_sigma(cell, varied([None], slews, loads), {key: axes})
    assert filled == [{"cell": INV, "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "when": None,
                       "tables": list(writer.SIGMA_KINDS)}]
    assert "sigma_index_1" not in cell["pins"][1]["timing"][0]
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    writer.write_library(path, found, corners.corner(CORNER), [full], "test_lvf")
    assert lvf.committed_axes(path, INV) == {key: axes}

    for kept, left_out in (("delay", "transition"), ("transition", "delay")):
        one_kind, filled = lvf.with_sigma(cell, varied([None], slews, loads), {key: axes}, left_out=(left_out,))
        assert filled[0]["tables"] == [name for name in writer.SIGMA_KINDS if name in lvf.OCV_KINDS[kept]]
        writer.write_library(path, found, corners.corner(CORNER), [one_kind], "test_lvf")
        assert lvf.committed_axes(path, INV) == {key: {kept: axes[kept]}}


def test_committed_axes_of_a_missing_cell_or_two_grids_of_one_arc_raise(tmp_path, header):
    found, _, _ = header
    slews, loads = nldm_axes(header)
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    writer.write_library(path, found, corners.corner(CORNER), [inv_cell(slews, loads)], "test_lvf")
    with pytest.raises(montecarlo.MonteCarloError, match="no committed library holding sky130_fd_sc_hd__nand2_1"):
        lvf.committed_axes(path, "sky130_fd_sc_hd__nand2_1")
    cell = inv_cell(slews, loads)
    cell["pins"].insert(1, dict(cell["pins"][0], name="B"))
    cell["pins"][2]["function"] = "!(A&B)"
    arcs = [dict(cell["pins"][2]["timing"][0], when=when) for when in (None, "B")]
    for arc, first in zip(arcs, (slews[0], slews[1])):
        arc.update(sigma_index_1=[first, slews[-1]], sigma_index_2=[loads[0], loads[-1]],
                   ocv_sigma_cell_rise=[[0.001, 0.002], [0.003, 0.004]],
                   ocv_sigma_cell_fall=[[0.001, 0.002], [0.003, 0.004]])
    cell["pins"][2]["timing"] = arcs
    writer.write_library(path, found, corners.corner(CORNER), [cell], "test_lvf")
    with pytest.raises(montecarlo.MonteCarloError, match="two delay sigma grids"):
        lvf.committed_axes(path, INV)


def committed_inv(tmp_path, header, axes):
    """inv_1 written with sigma tables on the given axes into a committed library: (cell, views, path)."""
    found, _, _ = header
    view_path = DISCOVERY / "inv_1.json"
    assert view_path.is_file(), f"{view_path} is missing: run make discover"
    slews, loads = nldm_axes(header)
    cell = inv_cell(slews, loads)
    written, _ = lvf.with_sigma(cell, varied([None], slews, loads), {("A", "Y", "negative_unate"): axes})
    committed = tmp_path / "kerrow__tt_025C_1v80.lib"
    writer.write_library(committed, found, corners.corner(CORNER), [written], "test_lvf")
    return {INV: cell}, {INV: json.loads(view_path.read_text())}, committed


def test_committed_wanted_measures_every_committed_point_and_the_reference_the_base_points(tmp_path, header):
    found, _, _ = header
    slews, loads = nldm_axes(header)
    key = ("A", "Y", "negative_unate")
    axes = refined_axes(header)
    cells, views, committed = committed_inv(tmp_path, header, axes)
    wanted, got_axes, states = lvf.committed_wanted(cells, views, found, committed)
    state = key + (None,)
    library = wanted["library"][INV][state]
    # 5 slews x 4 loads and 4 slews x 5 loads share the 4x4 base
    assert len(library) == len(set(library)) == 24
    assert set(library) == {(s, c) for kind in axes.values() for s in kind[0] for c in kind[1]}
    assert sorted(wanted["reference"][INV][state]) == [(s, c) for s in slews[::2] for c in loads[::2]]
    assert got_axes == {(INV, key): axes} and states == {(INV, key): [None]}
    with pytest.raises(montecarlo.MonteCarloError, match="no committed library"):
        lvf.committed_wanted(cells, views, found, tmp_path / "none.lib")


@pytest.mark.parametrize("kinds", [("delay", "transition"), ("delay",)])
def test_sample_committed_refines_every_state_s_committed_axes_at_their_final_centres(tmp_path, header, kinds):
    found, _, _ = header
    slews, loads = nldm_axes(header)
    axes = {kind: a for kind, a in refined_axes(header).items() if kind in kinds}
    cells, views, committed = committed_inv(tmp_path, header, axes)
    grids, members = lvf.arc_grids(cells, views, found, committed)
    key = ("A", "Y", "negative_unate")
    g = grids[(INV, key)]
    assert list(grids) == [(INV, key)] and g.states == [None]
    assert [state["when"] or None for _, state in members[(INV, key)]] == [None]
    assert g.kinds == list(kinds) and g.axes == axes
    assert set(g.reference_grid()) == {(s, c) for s in slews[::2] for c in loads[::2]}
    # the delay slew slews[1] leaves (slews[0], slews[1]) and (slews[1], slews[2]) without an NLDM point
    # inside, at 3 load intervals; the transition load loads[3] does so for 2 load intervals at 3 slews
    assert {what for kind in g.kinds for what, _ in g.candidates(kind)} == {"final"}
    assert len(g.check_points()) == 2 * 3 + (3 * 2 if "transition" in kinds else 0)
    with pytest.raises(montecarlo.MonteCarloError, match="no committed library"):
        lvf.arc_grids(cells, views, found, tmp_path / "none.lib")


def test_sample_committed_fails_on_an_arc_the_committed_library_writes_no_sigma_for(tmp_path, header):
    found, _, _ = header
    cells, views, committed = committed_inv(tmp_path, header, {})
    with pytest.raises(montecarlo.MonteCarloError, match="inv_1 A->Y negative_unate has no sigma tables to measure"):
        lvf.arc_grids(cells, views, found, committed)


def test_committed_wanted_fails_on_committed_axes_that_lack_a_base_point(tmp_path, header):
    found, _, _ = header
    _, loads = nldm_axes(header)
    # the last base load dropped from both kinds' axes
    short = {kind: (s, [c for c in l if c != loads[::2][-1]]) for kind, (s, l) in refined_axes(header).items()}
    cells, views, committed = committed_inv(tmp_path, header, short)
    with pytest.raises(montecarlo.MonteCarloError, match="lack 4 base points"):
        lvf.committed_wanted(cells, views, found, committed)
    with pytest.raises(montecarlo.MonteCarloError, match=f"delay axes lack the base point {loads[::2][-1]:g}"):
        lvf.arc_grids(cells, views, found, committed)


# between sigma points

DELAY_AXES = ([0.1, 0.5], [0.001, 0.01])
TRANSITION_AXES = ([0.1, 0.3, 1.5], [0.001, 0.005, 0.02])
CELL_RISE = [[0.002, 0.003], [0.005, 0.007]]
RISE_TRANSITION = [[0.001, 0.002, 0.004], [0.003, 0.005, 0.008], [0.006, 0.009, 0.013]]


def hand_estimates():
    found = {}
    for table, (slews, loads), rows in (("cell_rise", DELAY_AXES, CELL_RISE),
                                        ("cell_fall", DELAY_AXES, CELL_RISE),
                                        ("rise_transition", TRANSITION_AXES, RISE_TRANSITION),
                                        ("fall_transition", TRANSITION_AXES, RISE_TRANSITION)):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                found[("A", "Y", "negative_unate", None, table, s, c)] = sigma.Estimate(
                    rows[i][j], rows[i][j], 0.0, 0.1, (), (), 100)
    return found


def between(table, slew_ns, load_pf, reference_ns, on_grid=False):
    return {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "when": None, "table": table,
            "slew_ns": slew_ns, "load_pf": load_pf, "on_grid": on_grid,
            "reference": None if reference_ns is None else {"sigma_ns": reference_ns}}


def test_between_points_interpolates_each_kind_on_its_own_axes(header):
    slews, loads = nldm_axes(header)
    records = [between("cell_rise", 0.2, 0.004, 0.003),
               between("rise_transition", 0.2, 0.003, 0.004),
               between("rise_transition", 0.9, 0.011, 0.010),
               between("cell_rise", 0.5, 0.01, 0.007, on_grid=True),
               between("cell_fall", 0.2, 0.004, None)]
    axes = {("A", "Y", "negative_unate"): {"delay": DELAY_AXES, "transition": TRANSITION_AXES}}
    found = lvf.between_points(inv_cell(slews, loads), hand_estimates(), records, axes)
    assert [record for record, _, _ in found] == records[:3]
    # by hand: 0.75*2/3*2 + 0.25*2/3*5 + 0.25*1/3*7 + 0.75*1/3*3 ps, the first interval's centre, and the
    # last interval at (0.5, 0.4) of its span
    expected_ns = [0.0031666667, 0.00275, 0.5 * 0.6 * (0.005 + 0.009) + 0.5 * 0.4 * (0.013 + 0.008)]
    assert [written for _, written, _ in found] == pytest.approx(expected_ns, rel=1e-7)
    assert expected_ns[2] == pytest.approx(0.0084)
    assert [share for _, _, share in found] == pytest.approx(
        [abs(w - r) / max(0.25 * r, 0.0005) for w, r in zip(expected_ns, (0.003, 0.004, 0.010))], rel=1e-6)


def test_between_points_judges_no_kind_the_arc_s_axes_leave_out(header):
    # a committed library that left the transition sigma out: its reference values are not judged
    slews, loads = nldm_axes(header)
    records = [between("rise_transition", 0.2, 0.003, 0.040), between("cell_rise", 0.2, 0.004, 0.003)]
    axes = {("A", "Y", "negative_unate"): {"delay": DELAY_AXES}}
    found = lvf.between_points(inv_cell(slews, loads), hand_estimates(), records, axes)
    assert [record for record, _, _ in found] == records[1:]
    assert lvf.between_points_left_out(inv_cell(slews, loads), found) == {}


def test_between_points_of_a_state_not_sampled_raises(header):
    slews, loads = nldm_axes(header)
    axes = {("A", "Y", "negative_unate"): {"delay": DELAY_AXES, "transition": TRANSITION_AXES}}
    estimates_left = {k: v for k, v in hand_estimates().items() if k[4] != "cell_fall"}
    with pytest.raises(montecarlo.MonteCarloError, match="not sampled"):
        lvf.between_points(inv_cell(slews, loads), estimates_left, [between("cell_rise", 0.2, 0.004, 0.003)], axes)


# the Monte Carlo run's file

def plan_file(path):
    path.write_text(json.dumps({"sample": "ci", "run": "r", "plans": {"library": {INV: []}, "reference": {INV: []}},
                                "arcs": [{"cell": INV, "arc": ["A", "Y", "negative_unate"], "states": [None],
                                          "axes": {"delay": [[0.01, 1.5], [0.0005, 0.1]],
                                                   "transition": [[0.01, 0.2, 1.5], [0.0005, 0.1]]}}]}))
    return path


def test_read_plan_gives_each_arc_s_axes_per_kind(tmp_path):
    _, plans, axes = lvf.read_plan(plan_file(tmp_path / "plan.json"))
    assert set(plans) == {"library", "reference"}
    assert axes == {(INV, ("A", "Y", "negative_unate")): {"delay": ([0.01, 1.5], [0.0005, 0.1]),
                                                         "transition": ([0.01, 0.2, 1.5], [0.0005, 0.1])}}


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no Monte Carlo run"),
    (lambda path: path.write_text(path.read_text()[:-5]), "garbled"),
    (lambda path: path.write_text(json.dumps({k: v for k, v in json.loads(path.read_text()).items() if k != "arcs"})),
     "garbled"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "plans": {"reference": {}}})),
     "garbled"),
])
def test_a_missing_or_garbled_plan_file_raises(tmp_path, damage, message):
    path = plan_file(tmp_path / "plan.json")
    damage(path)
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        lvf.read_plan(path)


# the state pick of the group without `when`, and the loop's last worst against the sigma step's

CROSS_SLEWS = [0.01, 0.1, 0.5, 1.0, 1.5]
CROSS_LOADS = [0.001, 0.005, 0.02, 0.05]


def crossing(when, slews, loads):
    """A state's tables: B's delay grows with slew, !B's stays, so they cross at 0.5 ns."""
    made = group(when, slews, loads, 0.0)
    for table in TABLES:
        made[table] = [[(0.1 + 0.1 * s if when == "B" else 0.15) + 0.5 * c for c in loads] for s in slews]
    return made


@pytest.mark.parametrize("order", [("B", "!B"), ("!B", "B")])
def test_the_group_without_when_takes_the_state_slowest_at_each_point_in_either_order(order):
    groups = [crossing(None, CROSS_SLEWS, CROSS_LOADS)] + [crossing(w, CROSS_SLEWS, CROSS_LOADS) for w in order]
    assert lvf.slowest_when(groups, "rise", 0.1, 0.005) == "!B"
    assert lvf.slowest_when(groups, "fall", 1.5, 0.05) == "B"
    # between grid points the tables are interpolated as a reader does: B at 0.75 ns, !B at 0.3 ns
    assert lvf.slowest_when(groups, "rise", 0.75, 0.0125) == "B"
    assert lvf.slowest_when(groups, "rise", 0.3, 0.0125) == "!B"


def crossing_cell():
    cell = inv_cell(CROSS_SLEWS, CROSS_LOADS)
    cell["pins"][1]["timing"] = [dict(crossing(when, CROSS_SLEWS, CROSS_LOADS)) for when in (None, "B", "!B")]
    for g in cell["pins"][1]["timing"]:
        g.pop("pin")
    return cell


def library_sigma(when, table, point):
    s, c = point
    return 0.002 + (0.001 if when == "B" else 0.0) + 0.002 * s + 0.05 * c + 0.0001 * TABLES.index(table)


def reference_sigma(when, table, point):
    # a transition knee around 1 ns and 20 fF
    s, c = point
    knee = 0.004 if table.endswith("transition") and 0.6 < s < 1.2 and 0.01 < c < 0.03 else 0.0
    return library_sigma(when, table, point) * (1.03 if when == "!B" else 0.98) + knee


def test_the_loop_s_last_worst_is_the_sigma_step_s_worst_between_points():
    from kerrow.variation.sigma_grid import DEFAULT, SigmaGrid
    cell = crossing_cell()
    key = ("A", "Y", "negative_unate")
    groups = lvf.arc_groups(cell, key)

    def pick(function):
        def lookup(when, table, point):
            if when is DEFAULT:
                when = lvf.slowest_when(groups, lvf.EDGE_OF[table], *point)
            return function(when, table, point)
        return lookup
    base = (CROSS_SLEWS[::2], CROSS_LOADS[::3])
    g = SigmaGrid("crossing", ["B", "!B", DEFAULT], base, (CROSS_SLEWS, CROSS_LOADS), rounds=2)
    while not g.finished:
        g.advance(pick(library_sigma), pick(reference_sigma))
    axes = {key: g.axes}
    available, records = {}, []
    for when in ("B", "!B"):
        for point in g.measured:
            entry = key + (when,) + point
            for table in TABLES:
                on_grid = lvf.on_axes(g.axes, lvf.kind_of(table), *point)
                mine = sigma.Estimate(library_sigma(when, table, point), 0.0, 0.0, 0.1, (), (), 100)
                theirs = sigma.Estimate(reference_sigma(when, table, point), 0.0, 0.0, 0.1, (), (), 100)
                if point in g.grid_points():
                    available[key + (when, table) + point] = mine
                records.append(lvf.entry_record(INV, entry, table, on_grid, mine, theirs))
    checked = lvf.between_points(cell, available, records, axes)
    worst = lvf.between_worst(checked)
    assert any("default_of" in record for record, _, _ in checked)
    for kind in ("delay", "transition"):
        assert worst[kind] == pytest.approx(g.last_worst(kind), rel=1e-12)
    assert max(entry["worst_share"] for entry in g.log["transition"]) > 1


def test_ci_s_sample_measures_a_library_whose_inv_1_axes_gained_a_centre(tmp_path, header):
    found, _, _ = header
    slews, loads = nldm_axes(header)
    centre = tuple(printed([(slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2]))
    grown = (sorted(slews + [centre[0]]), sorted(loads + [centre[1]]))
    key = ("A", "Y", "negative_unate")
    view_path = DISCOVERY / "inv_1.json"
    assert view_path.is_file(), f"{view_path} is missing: run make discover"
    cell = inv_cell(*grown)
    axes = {"delay": (slews[::2], loads[::2]),
            "transition": (sorted(slews[::2] + [centre[0]]), sorted(loads[::2] + [centre[1]]))}
    written, _ = lvf.with_sigma(cell, varied([None], *grown), {key: axes})
    committed = tmp_path / "kerrow__tt_025C_1v80.lib"
    writer.write_library(committed, found, corners.corner(CORNER), [written], "test_lvf")
    cells, views = {INV: cell}, {INV: json.loads(view_path.read_text())}
    wanted, got_axes, _ = lvf.committed_wanted(cells, views, found, committed)
    library = wanted["library"][INV][key + (None,)]
    assert centre in library
    plan = montecarlo.state_plan(views[INV], cells[INV], {key + (None,): library})
    assert [s for s, c, _ in plan[0]["points"]].count(centre[0]) == len(axes["transition"][1])
    # a nominal build without the centre cannot plan the library run there
    with pytest.raises(montecarlo.MonteCarloError, match="not a point of the nominal table"):
        montecarlo.state_plan(views[INV], inv_cell(slews, loads), {key + (None,): library})


def test_the_sigma_step_fails_where_the_state_of_the_group_without_when_has_no_reference():
    cell = crossing_cell()
    key = ("A", "Y", "negative_unate")
    axes = {key: {"delay": (CROSS_SLEWS[::2], CROSS_LOADS[::3]), "transition": (CROSS_SLEWS[::2], CROSS_LOADS[::3])}}
    available = {key + (when, table, s, c): sigma.Estimate(0.004, 0.0, 0.0, 0.1, (), (), 100)
                 for when in ("B", "!B") for table in TABLES for s in CROSS_SLEWS[::2] for c in CROSS_LOADS[::3]}
    # at 0.1 ns !B is slower; only B was measured there
    theirs = sigma.Estimate(0.004, 0.0, 0.0, 0.1, (), (), 100)
    records = [lvf.entry_record(INV, key + ("B", 0.1, 0.005), table, False, None, theirs) for table in TABLES]
    with pytest.raises(montecarlo.MonteCarloError, match="no reference cell_fall of the state when !B at 0.1 ns"):
        lvf.between_points(cell, available, records, axes)
