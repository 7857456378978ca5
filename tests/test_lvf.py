import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from kerrow import corners, jobs, ngspice
from kerrow.variation import lvf, montecarlo, sigma
from kerrow.liberty import header as libheader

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


@pytest.mark.parametrize("slow", ["B", "!B"])
def test_the_group_without_when_takes_the_slowest_state_s_sigma(header, slow):
    found, slews, loads = header
    fast = "!B" if slow == "B" else "B"
    groups = [group(None, slews, loads, 0.2), group(slow, slews, loads, 0.2), group(fast, slews, loads, 0.1)]
    tables = lvf.group_tables(groups[0], groups, estimates(["B", "!B"], slews, loads, {slow: 0.004, fast: 0.001}),
                              found)
    assert tables["ocv_sigma_cell_rise"][0][0] == 0.004
    assert tables["ocv_sigma_fall_transition"][-1][-1] == 0.004
    assert len(tables["sigma_index_1"]) == 4 and len(tables["sigma_index_2"]) == 4


def test_a_group_whose_state_was_not_sampled_gets_no_sigma(header):
    found, slews, loads = header
    groups = [group(None, slews, loads, 0.2), group("B", slews, loads, 0.2), group("!B", slews, loads, 0.1)]
    assert lvf.group_tables(groups[0], groups, estimates(["!B"], slews, loads, {"!B": 0.001}), found) is None
    assert lvf.group_tables(groups[2], groups, estimates(["!B"], slews, loads, {"!B": 0.001}), found) is not None


class FakeRun:
    """A SampleRun's cells and cached results, for one cell of two devices."""

    def __init__(self, seeds, failed_entry_seed=None):
        self.cells = {"inv": {"plan": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                                        "when": "", "side": {}, "points": [[0.1, 0.01, {}]]}],
                              "devices": [{"name": f"X{k}", "model": "nfet", "w_um": 1, "l_um": 1, "mult": 1}
                                          for k in range(2)],
                              "decks": {seed: ("", "") for seed in range(1, 101)}}}
        rng = np.random.default_rng(5)
        self.found = {}
        for seed in seeds:
            value = {"cell_rise": 0.1 + rng.normal(0, 0.001), "cell_fall": 0.1, "rise_transition": 0.05,
                     "fall_transition": 0.05}
            if seed == failed_entry_seed:
                value = {"error": "no complete run"}
            self.found[seed] = {"delvto_v": list(rng.normal(0, 0.03, 2)), "values": [value]}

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
                              found)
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
        lvf.committed_kinds(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_1")
    full = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
    kinds = lvf.committed_kinds(full, "sky130_fd_sc_hd__buf_8")
    assert kinds == {"delay", "transition"}, f"{full}: buf_8 carries {kinds}"


def test_comment_names_the_states_that_carry_sigma():
    run = "`kerrow montecarlo --corner tt_025C_1v80 --sample all -j 8` at commit abc, 8 cores"
    whole = lvf.sigma_line("Generated by Kerrow.", "all", run)
    ci = lvf.sigma_line("Generated by Kerrow.", "ci", run)
    assert "every arc state" in whole and "CI's" not in whole
    assert "CI's fixed sample of arc states only (every state of a21oi_1 and nand2_1" in ci
    assert ci.startswith("Generated by Kerrow. Sigma tables:") and ci.endswith(f"from {run}.")
    with pytest.raises(montecarlo.MonteCarloError, match="neither"):
        lvf.sigma_line("Generated by Kerrow.", "some", run)
