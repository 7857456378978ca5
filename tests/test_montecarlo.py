import json
import math
from pathlib import Path

import pytest

from kerrow import cache, corners, kit, ngspice
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay, grid
from kerrow.characterise.library import header_thresholds
from kerrow.variation import ci_sample, montecarlo
from kerrow.variation.montecarlo import SNAP_SHARE, MonteCarloError
from kerrow.variation.sigma_grid import SigmaGrid
from kerrow.discovery.netlist import read_subckt
from kerrow.discovery.proof import CELLS
from kerrow.liberty import header as libheader

DISCOVERY = Path(__file__).parent.parent / "build" / "discovery"
TT = corners.corner("tt_025C_1v80")
MAX_LOAD_PF = 0.2


def view(cell):
    path = DISCOVERY / f"{cell}.json"
    assert path.is_file(), f"{path} is missing: run make discover"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def header():
    return libheader.read_header(corners.header_liberty(TT))


def written_axis(points):
    """A table axis as written: the header's points, a refinement point in every other interval, seven digits."""
    refined = [math.sqrt(a * b) for a, b in zip(points, points[1:])][::2]
    return sorted(float(f"{v:.7g}") for v in list(points) + refined)


def axes(header):
    slews = libheader.slew_index(header)
    loads = libheader.load_index(MAX_LOAD_PF, header["delay_template"]["load_points"])
    return slews, loads, written_axis(slews), written_axis(loads)


# the sigma grid

def test_every_other_keeps_first_and_last():
    assert montecarlo.every_other(list(range(7))) == [0, 2, 4, 6]
    assert montecarlo.every_other(list(range(6))) == [0, 2, 4, 5]


def test_snap_within_and_just_past_share():
    axis = [0.01, 0.1224745, 1.5]
    for sign in (1, -1):
        assert montecarlo.snap(0.1224745 * (1 + sign * 0.99 * SNAP_SHARE), axis, "slew") == 0.1224745
        with pytest.raises(MonteCarloError, match="slew"):
            montecarlo.snap(0.1224745 * (1 + sign * 1.01 * SNAP_SHARE), axis, "slew")


def test_sigma_grid_is_every_other_header_point(header):
    slews, loads, slew_axis, load_axis = axes(header)
    assert len(slews) == len(loads) == 7 and len(slew_axis) == len(load_axis) == 10

    sigma_slews, sigma_loads = montecarlo.sigma_grid(header, slew_axis, load_axis)
    assert len(sigma_slews) == len(sigma_loads) == 4
    assert set(sigma_slews) <= set(slew_axis) and set(sigma_loads) <= set(load_axis)
    assert sigma_slews == pytest.approx(slews[::2], rel=SNAP_SHARE)
    assert sigma_loads == pytest.approx(loads[::2], rel=SNAP_SHARE)

    # the first round checks 3 slew midpoints at 4 loads, 3 load midpoints at 4 slews and 9 centres
    first = SigmaGrid("t", ["-"], (sigma_slews, sigma_loads), (slew_axis, load_axis)).check_points()
    on = {(s, c) for s in sigma_slews for c in sigma_loads}
    assert len(first) == len(set(first)) == 33
    assert not on & set(first)
    assert {s for s, _ in first} <= set(slew_axis) and {c for _, c in first} <= set(load_axis)


def test_axis_without_a_header_point_raises(header):
    slews, loads, slew_axis, load_axis = axes(header)
    missing = [s for s in slew_axis if not math.isclose(s, slews[3], rel_tol=SNAP_SHARE)]
    with pytest.raises(MonteCarloError, match="slew"):
        montecarlo.sigma_grid(header, missing, load_axis)


# the plan

@pytest.mark.parametrize("cell", CELLS)
def test_ci_states_are_the_states_the_sample_names(cell):
    v = view(cell)
    states = list(cellchar.arc_states(v))
    chosen = ci_sample.ci_states(v)
    if cell == "inv_1":
        assert chosen == states and len(chosen) == 1
    elif cell in ci_sample.CI_SAMPLE:
        assert [montecarlo.arc_key(arc) + (state["when"],) for arc, state in chosen] == ci_sample.CI_SAMPLE[cell]
        assert len(states) > 1
    else:
        assert chosen == []


@pytest.mark.parametrize("named", [[("C", "X", "positive_unate", "A&B")],
                                   [("C", "X", "positive_unate", "A&!B"), ("C", "X", "negative_unate", "A&!B")]])
def test_a_named_state_the_cell_lacks_raises(monkeypatch, named):
    monkeypatch.setattr(ci_sample, "CI_SAMPLE", dict(ci_sample.CI_SAMPLE, maj3_4=named))
    with pytest.raises(MonteCarloError, match=f"names {len(named)} states, the cell has {len(named) - 1}"):
        ci_sample.ci_states(view("maj3_4"))


def test_a_cell_outside_the_sample_has_no_ci_state(monkeypatch):
    assert ci_sample.ci_states(view("inv_1"))
    monkeypatch.setattr(ci_sample, "CI_SAMPLE", {k: v for k, v in ci_sample.CI_SAMPLE.items() if k != "inv_1"})
    assert ci_sample.ci_states(view("inv_1")) == []


# the deck

def test_deck_text_has_seed_mismatch_models_and_one_source_an_input():
    for cell in ("inv_1", "a21oi_1"):
        v = view(cell)
        lines = montecarlo.deck_text(v, read_subckt(v["file"], v["cell"]).text, TT, 7).split("\n")
        assert lines.count(".option seed=7") == 1
        assert ".param MC_MM_SWITCH=1" in lines and ".param MC_PR_SWITCH=0" in lines
        assert ".param MC_MM_SWITCH=0" not in lines
        for card in kit.model_cards("tt_mm"):
            assert card in lines, card
        sources = [line.split()[0] for line in lines if "PWL(" in line and not line.startswith("*")]
        assert sources == [f"V{pin}" for pin in v["inputs"]] + ["Vedge"]


def test_corner_without_mismatch_raises():
    v = view("inv_1")
    with pytest.raises(MonteCarloError, match="ss_100C_1v60"):
        montecarlo.deck_text(v, read_subckt(v["file"], v["cell"]).text, corners.corner("ss_100C_1v60"), 7)


def test_same_seed_draws_again_after_another_deck(session):
    v = view("inv_1")
    subckt = read_subckt(v["file"], v["cell"])
    devices = montecarlo.devices(subckt)
    assert len(devices) == 2

    drawn = []
    for seed in (3, 4, 3):
        session.load(montecarlo.deck_text(v, subckt.text, TT, seed), name=f"inv_1 seed {seed}")
        drawn.append([montecarlo.read_delvto(session, d) for d in devices])
        session.remove_circuit()
    assert drawn[0] == drawn[2]
    assert all(a != b for a, b in zip(drawn[0], drawn[1]))

    session.load(montecarlo.deck_text(v, subckt.text, TT, 3), name="inv_1 seed 3")
    with pytest.raises((MonteCarloError, ngspice.NgspiceError)):
        montecarlo.read_delvto(session, dict(devices[0], name="X9"))


# a run's decks and their cached results

INV = "sky130_fd_sc_hd__inv_1"
POINT_PLAN = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "when": "", "side": {}}


def two_plans():
    return [[dict(POINT_PLAN, points=[[0.01, 0.0005, {}], [0.01, 0.1, {}]])],
            [dict(POINT_PLAN, points=[[1.5, 0.0005, {}]])]]


@pytest.fixture
def sample_run(tmp_path):
    return montecarlo.SampleRun(TT.name, [INV], {INV: view("inv_1")}, "library", {INV: two_plans()}, "ngspice-45",
                                {"input_threshold_pct_rise": 50}, cache_folder=tmp_path / "cache")


def cached(sample_run, index, seed, delvto_v, delay_ns):
    """A fake result of one deck in the run's cache: one value per point of its plan."""
    _, key = sample_run.cells[INV]["decks"][(index, seed)]
    points = len(sample_run.cells[INV]["plans"][index][0]["points"])
    values = [{"cell_rise": delay_ns + k, "cell_fall": 0.01, "rise_transition": 0.02, "fall_transition": 0.03}
              for k in range(points)]
    sample_run.cache.put(key, {"delvto_v": delvto_v, "values": values, "cpu_s": 1.5 + index})


def test_two_plans_of_one_seed_merge_in_plan_order(sample_run):
    decks = sample_run.cells[INV]["decks"]
    assert len(decks) == 2 * montecarlo.SAMPLES and len({key for _, key in decks.values()}) == len(decks)
    cached(sample_run, 1, 7, [0.01, -0.02], 100.0)
    cached(sample_run, 0, 7, [0.01, -0.02], 200.0)
    found = sample_run.results(INV)
    assert list(found) == [7]
    assert [v["cell_rise"] for v in found[7]["values"]] == [200.0, 201.0, 100.0]
    assert found[7]["delvto_v"] == [0.01, -0.02] and found[7]["cpu_s"] == 4.0
    assert [name[4:] for name in sample_run.names(INV)] == [(0.01, 0.0005), (0.01, 0.1), (1.5, 0.0005)]
    assert len(sample_run.jobs()) == 2 * montecarlo.SAMPLES - 2


@pytest.mark.parametrize("share, same", [(0.99 * montecarlo.DRAW_MATCH_SHARE, True),
                                         (1.01 * montecarlo.DRAW_MATCH_SHARE, False)])
@pytest.mark.parametrize("first", [0, 1])
def test_decks_of_one_seed_that_drew_different_delvto_raise(sample_run, share, same, first):
    cached(sample_run, first, 3, [0.01, -0.02], 1.0)
    cached(sample_run, 1 - first, 3, [0.01, -0.02 * (1 + share)], 1.0)
    if same:
        assert list(sample_run.results(INV)) == [3]
    else:
        with pytest.raises(MonteCarloError, match="seed 3: two decks of one seed drew different delvto"):
            sample_run.results(INV)


def test_a_seed_lacking_one_plan_s_deck_is_missing(sample_run):
    cached(sample_run, 0, 1, [0.01, -0.02], 1.0)
    cached(sample_run, 1, 2, [0.01, -0.02], 1.0)
    cached(sample_run, 0, 3, [0.01, -0.02], 1.0)
    cached(sample_run, 1, 3, [0.01, -0.02], 1.0)
    assert list(sample_run.results(INV)) == [3]


def test_a_garbled_cached_deck_raises(sample_run):
    _, key = sample_run.cells[INV]["decks"][(1, 5)]
    sample_run.cache.path(key).parent.mkdir(parents=True)
    sample_run.cache.path(key).write_text("{")
    with pytest.raises(cache.CacheError, match="garbled"):
        sample_run.results(INV)


def test_a_run_neither_library_nor_reference_raises(tmp_path):
    with pytest.raises(MonteCarloError, match="neither"):
        montecarlo.SampleRun(TT.name, [INV], {INV: view("inv_1")}, "other", {}, "ngspice-45", {}, tmp_path)


def test_state_plan_holds_the_wanted_points_with_their_nominal_values():
    slews, loads = [0.01, 0.5, 1.5], [0.0005, 0.01]
    rows = [[0.01 * (i + 1) + j for j in range(2)] for i in range(3)]
    group = {"related_pin": "A", "timing_sense": "negative_unate", "when": None, "index_1": slews,
             "index_2": loads, "cell_rise": rows, "cell_fall": rows, "rise_transition": rows, "fall_transition": rows}
    cell = {"name": INV, "pins": [{"name": "A"}, {"name": "Y", "timing": [group]}]}
    plan = montecarlo.state_plan(view("inv_1"), cell, {("A", "Y", "negative_unate", None): [(1.5, 0.01), (0.01, 0.0005)]})
    assert [p[:2] for p in plan[0]["points"]] == [[1.5, 0.01], [0.01, 0.0005]]
    assert plan[0]["points"][0][2] == {name: 1.03 for name in ("cell_rise", "cell_fall", "rise_transition",
                                                                "fall_transition")}
    assert montecarlo.state_plan(view("inv_1"), cell, {}) == []
    with pytest.raises(MonteCarloError, match="not a point of the nominal table"):
        montecarlo.state_plan(view("inv_1"), cell, {("A", "Y", "negative_unate", None): [(0.2, 0.01)]})


# pacing in a sample deck

def test_paced_and_unpaced_runs_of_one_sample_agree(session, header, monkeypatch):
    """inv_1 at 1.5 ns and 0.5 fF, where the ramp's ceiling is many times the output edge's."""
    v = view("inv_1")
    session.load(montecarlo.deck_text(v, read_subckt(v["file"], v["cell"]).text, TT, 7), name="inv_1 seed 7")
    th = delay.Thresholds.from_header(header_thresholds(header))
    arc = v["arcs"][0]
    spans = []
    pace = delay.ArcDeck.pace

    def recorded(deck, *args):
        spans.append(pace(deck, *args))
        return spans[-1]
    monkeypatch.setattr(delay.ArcDeck, "pace", recorded)

    def measured(edge_source, guess=None):
        deck = delay.ArcDeck(None, TT, arc, th, session=session, supply=None, source="va", load="cload_y",
                             edge_source=edge_source)
        return deck.point(1.5, 0.0005, guess)
    plain = measured(None)
    assert not any(spans)
    for guess in (None, plain):
        spans.clear()
        paced = measured("vedge", guess)
        assert sum(span is not None for span in spans) >= 2
        for name in delay.TIMING:
            assert abs(paced[name] - plain[name]) <= 0.1 * grid.m5_bound_ns(plain[name]), name
