import json
import math
from pathlib import Path

import pytest

from kerrow import corners, kit, ngspice
from kerrow.characterise import cell as cellchar
from kerrow.variation import montecarlo
from kerrow.variation.montecarlo import SNAP_SHARE, MonteCarloError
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

    off = montecarlo.off_grid_points(header, slew_axis, load_axis)
    on = {(s, c) for s in sigma_slews for c in sigma_loads}
    assert len(off) == len(set(off)) == 33
    assert not on & set(off)
    whole = {(s, c) for s in (montecarlo.snap(v, slew_axis, "slew") for v in slews)
             for c in (montecarlo.snap(v, load_axis, "load") for v in loads)}
    assert on | set(off) == whole


def test_axis_without_a_header_point_raises(header):
    slews, loads, slew_axis, load_axis = axes(header)
    missing = [s for s in slew_axis if not math.isclose(s, slews[3], rel_tol=SNAP_SHARE)]
    with pytest.raises(MonteCarloError, match="slew"):
        montecarlo.sigma_grid(header, missing, load_axis)


# the plan

def test_cell_plan_refuses_other_sample(header):
    with pytest.raises(MonteCarloError, match="half"):
        montecarlo.cell_plan(view("inv_1"), {"name": "sky130_fd_sc_hd__inv_1", "pins": []}, header, "half",
                             "library")


@pytest.mark.parametrize("cell", CELLS)
def test_ci_states(cell):
    v = view(cell)
    states = list(cellchar.arc_states(v))
    chosen = montecarlo.ci_states(v)
    if cell in ("a21oi_1", "nand2_1"):
        assert chosen == states and len(chosen) == {"a21oi_1": 5, "nand2_1": 2}[cell]
    else:
        assert chosen == states[:1]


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
