import pytest

from kerrow.variation import sigma_grid
from kerrow.variation.sigma_grid import DEFAULT, SigmaGrid, SigmaGridError, midpoint
from kerrow.variation.sigma_proof import BOUND_SHARE

NLDM_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
NLDM_LOADS = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]
BASE = ([0.01, 0.05, 0.2, 1.0], [0.001, 0.005, 0.02, 0.1])
SIGMA_NS = 0.004


def flat(state, table, point):
    return SIGMA_NS


def bumped(share, at, tables=("rise_transition",)):
    """A sigma flat on the base grid, off it by `share` of M6's bound at one point for some tables."""
    excess = share * BOUND_SHARE * SIGMA_NS / (1 - share * BOUND_SHARE)

    def reference(state, table, point):
        return SIGMA_NS + excess if point == at and table in tables else SIGMA_NS
    return reference


def drive(g, library, reference):
    while not g.finished:
        g.advance(library, reference)
    return g


def test_midpoint_is_the_axis_point_nearest_the_middle():
    assert midpoint(0.01, 0.05, NLDM_SLEWS) == 0.02
    assert midpoint(0.2, 1.0, NLDM_SLEWS) == 0.5
    assert midpoint(0.01, 0.02, NLDM_SLEWS) is None


def test_midpoints_come_from_the_nldm_axes_only():
    g = SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS))
    points = g.check_points()
    assert {s for s, _ in points} <= set(NLDM_SLEWS) and {c for _, c in points} <= set(NLDM_LOADS)
    # 3 slew midpoints at 4 loads, 3 load midpoints at 4 slews, 9 centres
    assert len(points) == 33


@pytest.mark.parametrize("share, joins", [(0.51, True), (0.49, False)])
def test_a_transition_midpoint_joins_just_past_half_the_bound_and_the_delay_axis_stays(share, joins):
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat, bumped(share, (0.5, 0.02)))
    assert (0.5 in g.axes["transition"][0]) is joins
    assert g.axes["transition"][1] == BASE[1]
    assert g.axes["delay"] == (BASE[0], BASE[1])
    assert g.log["transition"][0]["worst_share"] == pytest.approx(share, rel=1e-6)


def test_a_delay_miss_refines_the_delay_axes_alone():
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat,
              bumped(2.0, (0.05, 0.002), tables=("cell_fall",)))
    assert 0.002 in g.axes["delay"][1] and g.axes["delay"][0] == BASE[0]
    assert g.axes["transition"] == (BASE[0], BASE[1])


def test_the_group_without_when_is_checked_as_a_state():
    def reference(state, table, point):
        return 3 * SIGMA_NS if state is DEFAULT and point == (0.5, 0.005) else SIGMA_NS
    g = drive(SigmaGrid("t", ["A", DEFAULT], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat, reference)
    assert 0.5 in g.axes["delay"][0] and 0.005 in g.axes["delay"][1]


def test_three_rounds_then_one_that_only_checks():
    def reference(state, table, point):
        return 10 * SIGMA_NS if table == "fall_transition" else SIGMA_NS
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat, reference)
    log = g.log["transition"]
    # the 7x7 NLDM axes run out of midpoints after one round
    assert [entry["check"] for entry in log] == [False, False]
    assert g.axes["transition"] == (NLDM_SLEWS, NLDM_LOADS)
    fine_slews = sorted(set(NLDM_SLEWS) | {0.015, 0.03, 0.07, 0.15, 0.3, 0.7, 0.012, 0.017})
    g = drive(SigmaGrid("t", ["-"], BASE, (fine_slews, NLDM_LOADS)), flat, reference)
    log = g.log["transition"]
    assert len(log) == 4 and [entry["check"] for entry in log] == [False, False, False, True]
    assert log[-1]["slews_added"] == [] and log[-1]["worst_share"] > 1


def test_a_base_point_off_the_nldm_axes_raises():
    with pytest.raises(SigmaGridError, match="not on the arc's NLDM axes"):
        SigmaGrid("t", ["-"], ([0.01, 0.03], [0.001, 0.1]), (NLDM_SLEWS, NLDM_LOADS))


def test_an_arc_with_no_state_raises():
    with pytest.raises(SigmaGridError, match="no states"):
        SigmaGrid("t", [], BASE, (NLDM_SLEWS, NLDM_LOADS))


def test_the_worst_state_is_kept_whichever_comes_first():
    for order in (["A", "B"], ["B", "A"]):
        def reference(state, table, point):
            if point != (0.5, 0.02):
                return SIGMA_NS
            return {"A": 1.4, "B": 1.9}[state] * SIGMA_NS
        g = SigmaGrid("t", order, BASE, (NLDM_SLEWS, NLDM_LOADS))
        g.advance(flat, reference)
        assert g.log["delay"][0]["misses"][0]["state"] == "B"


def test_rounds_are_counted_in_the_record():
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat, flat)
    assert g.record()["rounds"] == 1 and sigma_grid.MAX_ROUNDS == 3
