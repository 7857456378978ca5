import pytest

from kerrow.variation import sigma_grid
from kerrow.variation.sigma_grid import DEFAULT, SigmaGrid, SigmaGridError, midpoint
from kerrow.variation.sigma_proof import BOUND_SHARE

NLDM_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
NLDM_LOADS = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]
BASE = ([0.01, 0.05, 0.2, 1.0], [0.001, 0.005, 0.02, 0.1])
SIGMA_NS = 0.004

# mux2i_1 A1->Y at tt as lib/ holds it: the NLDM axes and the base sigma axes
MUX_SLEWS = [0.01, 0.0230506, 0.0531329, 0.0878037, 0.1224745, 0.20239265, 0.2823108, 0.4665268, 0.6507428,
             0.8630571, 1.0753714, 1.2876857, 1.5]
MUX_LOADS = [0.0005, 0.000819211372, 0.001138422744, 0.00150182023, 0.001865217716, 0.002592012688,
             0.004246812541, 0.005901612394, 0.009669335972, 0.01343705955, 0.02201558398, 0.03059410841,
             0.06965805769]
MUX_BASE = ([0.01, 0.0531329, 0.2823108, 1.5], [0.0005, 0.002592012688, 0.03059410841, 0.06965805769])
# the point where mux2i_1's transition sigma missed M6 at the transition-sigma landing
DIP = (0.6507428, 0.009669335972)


def printed(value):
    return float("%.10g" % value)


def flat(state, table, point):
    return SIGMA_NS


def bumped(share, at, tables=("rise_transition",)):
    """A sigma flat on the base grid, off it by `share` of M6's bound at one point for some tables."""
    excess = share * BOUND_SHARE * SIGMA_NS / (1 - share * BOUND_SHARE)

    def reference(state, table, point):
        return SIGMA_NS + excess if point == at and table in tables else SIGMA_NS
    return reference


def doubled(points):
    """A sigma doubled at some (table, point) pairs, flat elsewhere."""
    def reference(state, table, point):
        return 2 * SIGMA_NS if (table, point) in points else SIGMA_NS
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


def test_a_transition_miss_at_a_point_measured_for_the_delay_kind_alone_joins_the_transition_axes():
    # the delay kind adds a slew and a load in round 1, so that its round 2 measures DIP as a centre;
    # the transition kind's own candidates never reach DIP
    delay = {("cell_rise", (0.8630571, 0.002592012688)), ("cell_rise", (0.0531329, 0.01343705955))}
    transition_dip = 0.5 * SIGMA_NS

    def reference(state, table, point):
        if table == "rise_transition" and point == DIP:
            return transition_dip
        return doubled(delay)(state, table, point)
    g = SigmaGrid("mux2i_1 A1->Y", ["-"], MUX_BASE, (MUX_SLEWS, MUX_LOADS))
    g.advance(flat, reference)
    assert 0.8630571 in g.axes["delay"][0] and 0.01343705955 in g.axes["delay"][1]
    assert DIP not in [p for _, p in g.candidates("transition")]
    assert DIP in [p for _, p in g.candidates("delay")]
    drive(g, flat, reference)
    assert DIP[0] in g.axes["transition"][0] and DIP[1] in g.axes["transition"][1]
    assert g.measured[DIP] == "centre"


def test_a_centre_whose_slew_an_edge_added_in_the_same_round_adds_its_load_too():
    # round 1 brings 0.8630571 and 0.01343705955 to the transition axes; in round 2 the slew midpoint
    # (0.6507428 at a load on the axis) and the centre DIP both miss
    missing = {("rise_transition", (0.8630571, 0.002592012688)), ("rise_transition", (0.0531329, 0.01343705955)),
               ("rise_transition", (0.6507428, 0.002592012688)), ("rise_transition", DIP)}
    g = SigmaGrid("mux2i_1 A1->Y", ["-"], MUX_BASE, (MUX_SLEWS, MUX_LOADS))
    g.advance(flat, doubled(missing))
    assert ("centre", DIP) in g.candidates("transition")
    g.advance(flat, doubled(missing))
    second = g.log["transition"][1]
    assert DIP[0] in second["slews_added"] and DIP[1] in second["loads_added"]
    drive(g, flat, doubled(missing))
    assert DIP[0] in g.axes["transition"][0] and DIP[1] in g.axes["transition"][1]


def test_a_knee_inside_a_final_cell_is_found_at_its_centre_and_adds_an_nldm_row_and_column():
    # NLDM axes equal to the base: every cell is final, and only its centre can show a knee
    centre = (0.6, 0.06)
    g = SigmaGrid("t", ["-"], BASE, BASE)
    assert g.check_points() == sorted((printed((a + b) / 2), printed((c + d) / 2)) for a, b in zip(BASE[0], BASE[0][1:])
                                      for c, d in zip(BASE[1], BASE[1][1:]))
    g.advance(flat, doubled({("fall_transition", centre)}))
    assert g.measured[centre] == "final"
    assert centre[0] in g.axes["transition"][0] and centre[1] in g.axes["transition"][1]
    assert g.axes["delay"] == BASE
    assert g.nldm == (sorted(BASE[0] + [centre[0]]), sorted(BASE[1] + [centre[1]]))
    assert g.nldm_added == [{"round": 1, "slews": [centre[0]], "loads": [centre[1]]}]
    drive(g, flat, doubled({("fall_transition", centre)}))
    # the new intervals hold no NLDM point either, so their cells' centres are measured next
    assert (printed((0.2 + centre[0]) / 2), printed((0.02 + centre[1]) / 2)) in g.measured


def test_a_centre_within_half_the_bound_adds_nothing():
    centre = (0.6, 0.06)
    g = drive(SigmaGrid("t", ["-"], BASE, BASE), flat, bumped(0.49, centre, ("fall_transition",)))
    assert g.axes["transition"] == BASE and g.nldm == BASE and g.nldm_added == []
    assert g.log["transition"][-1]["worst_share"] == pytest.approx(0.49, rel=1e-6)


def endless(state, table, point):
    # a knee in the first cell's lower half on both axes: each round's centre there misses again
    inside = point[0] <= 0.0301 and point[1] <= 0.00301
    return 10 * SIGMA_NS if table == "fall_transition" and inside else SIGMA_NS


@pytest.mark.parametrize("rounds", [sigma_grid.MAX_ROUNDS, sigma_grid.MAX_ROUNDS + 1])
def test_rounds_that_add_are_counted_then_one_only_judges(rounds):
    g = drive(SigmaGrid("t", ["-"], BASE, BASE, rounds=rounds), flat, endless)
    log = g.log["transition"]
    assert [entry["check"] for entry in log] == [False] * rounds + [True]
    assert all(entry["slews_added"] or entry["loads_added"] for entry in log[:-1])
    assert log[-1]["slews_added"] == [] and log[-1]["loads_added"] == [] and log[-1]["worst_share"] > 1
    assert g.record()["rounds"] == rounds + 1


def test_six_rounds_add_by_default():
    assert sigma_grid.MAX_ROUNDS == 6
    assert SigmaGrid("t", ["-"], BASE, BASE).rounds == 6


def test_the_last_round_judges_every_point_measured_off_the_kind_s_axes():
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat,
              bumped(2.0, (0.05, 0.002), tables=("cell_fall",)))
    for kind in ("delay", "transition"):
        slews, loads = g.axes[kind]
        off = [p for p in g.measured if not (p[0] in slews and p[1] in loads)]
        assert g.log[kind][-1]["judged"] == len(off) > 0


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


def test_a_grid_that_meets_the_bound_takes_one_round():
    g = drive(SigmaGrid("t", ["-"], BASE, (NLDM_SLEWS, NLDM_LOADS)), flat, flat)
    assert g.record()["rounds"] == 1 and g.last_worst("delay") == pytest.approx(0.0, abs=1e-9)


def test_a_final_centre_takes_the_nldm_point_of_an_interval_that_holds_one():
    # every slew interval is final; the load interval (0.005, 0.02) holds an NLDM point of 13 digits
    inside = 0.01234567890123
    g = SigmaGrid("t", ["-"], BASE, (BASE[0], sorted(BASE[1] + [inside])))
    centre = (printed((0.2 + 1.0) / 2), inside)
    assert ("final", centre) in g.candidates("transition")
    g.advance(flat, doubled({("fall_transition", centre)}))
    assert inside in g.axes["transition"][1] and g.nldm[1] == sorted(BASE[1] + [inside])


def test_a_point_printed_beside_its_nldm_twin_fails():
    inside = 0.01234567890123
    g = SigmaGrid("t", ["-"], BASE, (BASE[0], sorted(BASE[1] + [inside])))
    g.axes["transition"] = (BASE[0], sorted(BASE[1] + [printed(inside)]))
    with pytest.raises(SigmaGridError, match="beside 0.01234567890123"):
        g.advance(flat, flat)


# a grid on a committed library's axes

# transition axes refined on the NLDM axes: the slew 0.5 and the load 0.002 joined the base
COMMITTED = {"delay": BASE, "transition": (sorted(BASE[0] + [0.5]), sorted(BASE[1] + [0.002]))}


def committed_centres(axes, nldm):
    """The centres of a kind's final cells, as SigmaGrid prints them."""
    found = set()
    for a, b in zip(axes[0], axes[0][1:]):
        for c, d in zip(axes[1], axes[1][1:]):
            middle = (midpoint(a, b, nldm[0]), midpoint(c, d, nldm[1]))
            if None in middle:
                found.add((middle[0] if middle[0] is not None else printed((a + b) / 2),
                           middle[1] if middle[1] is not None else printed((c + d) / 2)))
    return found


def test_on_committed_axes_the_reference_run_measures_the_base_points_and_the_final_centres_only():
    g = SigmaGrid.committed("t", ["-"], COMMITTED, BASE, (NLDM_SLEWS, NLDM_LOADS))
    base = {(s, c) for s in BASE[0] for c in BASE[1]}
    centres = committed_centres(COMMITTED["transition"], (NLDM_SLEWS, NLDM_LOADS))
    # two slew intervals hold no NLDM slew and two load intervals no NLDM load; the delay axes have no
    # final cell
    assert len(centres) == 2 * 4 + 4 * 2 - 2 * 2 and not committed_centres(BASE, (NLDM_SLEWS, NLDM_LOADS))
    assert set(g.reference_points()) == base | centres
    assert {what for kind in g.kinds for what, _ in g.candidates(kind)} == {"final"}
    # the delay axes lie within the transition axes
    assert len(g.grid_points()) == 5 * 5
    g.advance(flat, flat)
    assert g.finished and g.axes == COMMITTED and g.nldm == (NLDM_SLEWS, NLDM_LOADS)
    # the delay table is judged at the transition kind's centres; the committed grid points the
    # reference run does not measure are not judged
    assert g.log["delay"][0]["judged"] == len(centres) and g.log["transition"][0]["judged"] == len(centres)


@pytest.mark.parametrize("share, grows", [(0.51, True), (0.49, False)])
def test_a_committed_centre_just_past_half_the_bound_adds_its_slew_and_load_and_one_within_adds_nothing(
        share, grows):
    g = SigmaGrid.committed("t", ["-"], COMMITTED, BASE, (NLDM_SLEWS, NLDM_LOADS))
    centre = (printed((0.2 + 0.5) / 2), 0.05)
    assert centre in g.reference_points()
    g.advance(flat, bumped(share, centre, ("fall_transition",)))
    slews, loads = g.axes["transition"]
    assert (centre[0] in slews) == grows and (centre[1] in loads) == grows
    assert g.axes["delay"] == BASE and g.finished != grows
    assert g.nldm_added == ([{"round": 1, "slews": [centre[0]], "loads": []}] if grows else [])
    if grows:
        # the new intervals hold no NLDM point: their cells' centres are measured next round
        assert (printed((0.2 + centre[0]) / 2), printed((0.02 + centre[1]) / 2)) in g.check_points()


def test_a_kind_the_committed_library_leaves_out_is_neither_measured_nor_judged():
    g = SigmaGrid.committed("t", ["-"], {"delay": BASE}, BASE, (NLDM_SLEWS, NLDM_LOADS))
    assert g.kinds == ["delay"] and list(g.axes) == ["delay"] and list(g.log) == ["delay"]
    g.advance(flat, doubled({("fall_transition", (0.5, 0.02))}))
    assert g.finished and g.record()["axes"] == {"delay": [BASE[0], BASE[1]]}


@pytest.mark.parametrize("axes, message", [
    ({}, "committed kinds"),
    ({"delays": BASE}, "committed kinds"),
    ({"delay": (BASE[0][1:], BASE[1])}, "lack the base point 0.01"),
    ({"delay": (BASE[0], sorted(BASE[1] + [0.003]))}, "delay axes hold 0.003, which is not on the arc's NLDM axes"),
])
def test_committed_axes_that_cannot_be_refined_raise(axes, message):
    with pytest.raises(SigmaGridError, match=message):
        SigmaGrid.committed("t", ["-"], axes, BASE, (NLDM_SLEWS, NLDM_LOADS))
