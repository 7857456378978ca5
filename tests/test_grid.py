import json
import re

import pytest

from kerrow import kit
from kerrow.characterise import grid, library
from kerrow.discovery import discover

SLEWS, LOADS = [0.1, 0.3], [0.01, 0.03]
BASE_NS = 0.2


def point(value_ns, fall_ns=None):
    fall_ns = value_ns if fall_ns is None else fall_ns
    return {"cell_rise": value_ns, "cell_fall": fall_ns, "rise_transition": value_ns, "fall_transition": fall_ns}


def bump_ns(share):
    """The midpoint excess over BASE_NS that misses by `share` of the M5 bound (5% of the direct value)."""
    return share * grid.M5_SHARE * BASE_NS / (1 - share * grid.M5_SHARE)


def drive(arc_grid, functions):
    """Measure every request with functions[state](slew, load) until the grid is final."""
    while not arc_grid.done:
        asked = arc_grid.requests()
        arc_grid.advance({state: {p: point(functions[state](*p)) for p in points} for state, points in asked.items()})
    return arc_grid


def slew_bump(share):
    """Zero on both grid slews, `share` of the bound at the slew midpoint, flat in load."""
    peak = bump_ns(share)
    return lambda s, c: BASE_NS + peak * (s - SLEWS[0]) * (SLEWS[1] - s) / ((SLEWS[1] - SLEWS[0]) / 2) ** 2


@pytest.mark.parametrize("share, joins", [(0.51, True), (0.49, False)])
def test_slew_midpoint_joins_just_past_half_the_bound(share, joins):
    done = drive(grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=1), {"-": slew_bump(share)})
    assert (0.2 in done.slews) is joins
    assert done.loads == LOADS
    assert done.log[0]["worst_share"] == pytest.approx(share, rel=1e-6)


def test_load_midpoint_joins_and_the_slew_axis_stays():
    peak = bump_ns(0.8)
    bump = lambda s, c: BASE_NS + peak * (c - LOADS[0]) * (LOADS[1] - c) / 0.01 ** 2  # noqa: E731
    done = drive(grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=1), {"-": bump})
    assert done.slews == SLEWS and done.loads == pytest.approx([0.01, 0.02, 0.03])


def test_a_bilinear_table_gains_nothing():
    plane = lambda s, c: 0.05 + 0.4 * s + 3.0 * c + 20.0 * s * c  # noqa: E731
    done = drive(grid.ArcGrid("t", ["-"], [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]), {"-": plane})
    assert done.slews == [0.01, 0.1, 1.0] and done.loads == [0.001, 0.01, 0.1]
    assert done.converged and len(done.log) == 1


def test_a_centre_miss_brings_both_midpoints():
    # zero along every grid line, so only the centre sees it
    peak = bump_ns(0.8)
    saddle = lambda s, c: BASE_NS + peak * 16 * (s - 0.1) * (0.3 - s) / 0.04 * (c - 0.01) * (0.03 - c) / 0.0004  # noqa: E731
    done = drive(grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=1), {"-": saddle})
    assert done.slews == pytest.approx([0.1, 0.2, 0.3]) and done.loads == pytest.approx([0.01, 0.02, 0.03])
    assert [m["kind"] for m in done.log[0]["misses"]] == ["centre"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_any_state_that_misses_refines_the_arc(order):
    functions = {"a": slew_bump(0.8), "b": lambda s, c: BASE_NS}
    done = drive(grid.ArcGrid("t", list(order), SLEWS, LOADS, rounds=1), functions)
    assert 0.2 in done.slews
    assert done.log[0]["misses"][0]["state"] == "a"


def test_the_group_without_when_is_judged_too():
    # each state alone is linear in slew; the slower of the two bends at the midpoint
    rising = lambda s, c: 0.1 + 1.0 * (s - 0.1)  # noqa: E731
    falling = lambda s, c: 0.3 - 1.0 * (s - 0.1)  # noqa: E731
    done = drive(grid.ArcGrid("t", ["a", "b"], SLEWS, LOADS, rounds=1), {"a": rising, "b": falling})
    assert 0.2 in done.slews and done.log[0]["misses"][0]["state"] == grid.DEFAULT


def test_rounds_stop_at_their_count_and_one_more_checks():
    curved = lambda s, c: 0.01 / s  # noqa: E731
    done = drive(grid.ArcGrid("t", ["-"], [0.01, 1.0], LOADS), {"-": curved})
    adding, check = done.log[:-1], done.log[-1]
    assert len(adding) == grid.MAX_ROUNDS and not any(r["check"] for r in adding)
    assert check["check"] and not check["slews_added"] and not check["loads_added"]
    assert check["worst_share"] > grid.REFINE_SHARE and not done.converged
    assert len(done.slews) > 2


@pytest.mark.parametrize("share, count", [(0.49, 0), (0.51, 1), (1.99, 1), (2.01, 3), (7.99, 3), (8.01, 7),
                                          (1000.0, 7)])
def test_a_large_miss_splits_the_halves_too(share, count):
    # the miss falls with the square of the interval: a quarter a halving
    found = grid.split_points(0.0, 8.0, share) if share > grid.REFINE_SHARE else []
    assert len(found) == count
    assert found == sorted(found) and (not found or found[len(found) // 2] == 4.0)


def test_a_last_round_that_adds_nothing_needs_no_check():
    done = drive(grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=1), {"-": slew_bump(0.8)})
    assert [r["check"] for r in done.log] == [False, True] and done.converged
    done = drive(grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=1), {"-": slew_bump(0.3)})
    assert [r["check"] for r in done.log] == [False] and done.converged


def test_a_missing_midpoint_fails_the_grid():
    arc_grid = grid.ArcGrid("t", ["-"], SLEWS, LOADS)
    arc_grid.advance({"-": {p: point(BASE_NS) for p in arc_grid.requests()["-"]}})
    asked = arc_grid.requests()["-"]
    with pytest.raises(grid.GridError, match="no result"):
        arc_grid.advance({"-": {p: point(BASE_NS) for p in asked[1:]}})


def test_a_failed_midpoint_run_leaves_the_cell_out(tmp_path, monkeypatch):
    """Every run answers but the refinement's midpoints of one cell: that cell is left out with the
    reason, and no value stands in for it."""
    views = tmp_path / "views"
    for cell in ("inv_1", "nand2_1"):
        discover(cell, out_dir=views)

    def fake_run(job_list, workers=None, run_root=None, **_):
        results, failures = {}, {}
        for job in job_list:
            runner = job.runner.split(":")[1]
            if runner == "max_load_job":
                results[job.name] = {"max_load_pf": 0.05}
            elif runner == "pincap_job":
                results[job.name] = {"rise_capacitance": 0.002, "fall_capacitance": 0.002}
            elif "nand2_1" in job.name and job.name.endswith("/refinement"):
                failures[job.name] = "ngspice: timestep too small"
            else:
                results[job.name] = {"points": [{**point(0.01 / s + 2 * c), **supply()} for s, c in job.params["points"]]}
        return results, failures
    monkeypatch.setattr(library.jobs, "run", fake_run)
    monkeypatch.setattr(library, "power_jobs", lambda b: [])
    monkeypatch.setattr(library, "take_power", quiet_power)
    outcome = library.build(["tt_025C_1v80"], ["inv_1", "nand2_1"], out_dir=tmp_path / "lib", discovery_dir=views,
                            command="test_grid", log=lambda *_: None)
    written, failed, refinement = outcome["tt_025C_1v80"]
    assert written == [kit.full_name("inv_1")]
    assert set(failed) == {"nand2_1"} and "timestep too small" in failed["nand2_1"]
    text = (tmp_path / "lib" / "kerrow__tt_025C_1v80.lib").read_text()
    assert "nand2_1" not in text
    saved = json.loads((tmp_path / "lib" / "refinement.tt_025C_1v80.json").read_text())
    assert len(saved["inv_1/A->Y/negative_unate"]["slews"]) > 7 and not saved["inv_1/A->Y/negative_unate"]["left_out"]
    assert "timestep too small" in saved["nand2_1/A->Y/negative_unate"]["left_out"]


def quiet_power(b, results):
    for c, view in b.live().items():
        b.power[c] = {"leakage_power": [{"when": "A", "value": 1.0}], "cell_leakage_power": 1.0, "inputs": {},
                      "outputs": {out: [] for out in view["outputs"]}}


def supply():
    return {"supply_charge_rise_pc": 0.01, "supply_charge_fall_pc": 0.001, "window_rise_ns": 1.0, "window_fall_ns": 1.0}


@pytest.mark.parametrize("share, misses", [(0.99, False), (1.01, True)])
def test_the_last_check_leaves_out_a_table_past_the_bound(share, misses):
    arc_grid = grid.ArcGrid("t", ["-"], SLEWS, LOADS, rounds=0)
    arc_grid.log = [{"worst_share": share, "misses": [{"table": "cell_fall", "state": "-", "slew_ns": 0.2,
                                                        "load_pf": 0.01, "table_ns": 0.2, "direct_ns": 0.21,
                                                        "share": share}]}]
    found = library.worst_miss(arc_grid)
    assert (found is not None) is misses
    assert not misses or "cell_fall when - at slew 0.2 ns" in found and f"{share:.2f} of the bound" in found


def test_committed_axes_are_measured_once_and_a_cell_absent_from_them_is_left_out(tmp_path, monkeypatch):
    views = tmp_path / "views"
    for cell in ("inv_1", "nand2_1"):
        discover(cell, out_dir=views)
    phases = []

    def fake_run(job_list, workers=None, run_root=None, **_):
        results = {}
        for job in job_list:
            phases.append(job.name.split("/")[-1])
            if job.runner.endswith("max_load_job"):
                results[job.name] = {"max_load_pf": 0.05}
            elif job.runner.endswith("pincap_job"):
                results[job.name] = {"rise_capacitance": 0.002, "fall_capacitance": 0.002}
            else:
                results[job.name] = {"points": [{**point(0.01 / s + 2 * c), **supply()} for s, c in job.params["points"]]}
        return results, {}
    monkeypatch.setattr(library.jobs, "run", fake_run)
    monkeypatch.setattr(library, "power_jobs", lambda b: [])
    monkeypatch.setattr(library, "take_power", quiet_power)
    first = library.build(["tt_025C_1v80"], ["inv_1"], out_dir=tmp_path / "lib", discovery_dir=views,
                          command="test_grid", log=lambda *_: None)
    assert first["tt_025C_1v80"][0] == [kit.full_name("inv_1")]
    phases.clear()
    again = library.build(["tt_025C_1v80"], ["inv_1", "nand2_1"], out_dir=tmp_path / "again", discovery_dir=views,
                          command="test_grid", log=lambda *_: None, axes_from=tmp_path / "lib")
    written, failed, _ = again["tt_025C_1v80"]
    assert written == [kit.full_name("inv_1")] and "not in" in failed["nand2_1"]
    assert "base" not in phases and "refinement" not in phases and phases.count("tables") == 1
    # the same library but for the last of ten digits: the axes come back from the file's text
    texts = [(tmp_path / d / "kerrow__tt_025C_1v80.lib").read_text().split("\n", 1)[1] for d in ("lib", "again")]
    numbers = [[float(v) for v in re.findall(r"-?\d+\.\d+(?:e-?\d+)?", t)] for t in texts]
    assert re.sub(r"[-\d.e]+", "#", texts[0]) == re.sub(r"[-\d.e]+", "#", texts[1])
    assert numbers[1] == pytest.approx(numbers[0], rel=1e-8)
