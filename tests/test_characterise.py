import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kerrow import corners, kit, tools
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay, grid, library
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt

TT = corners.corner("tt_025C_1v80")
HEADER = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
          "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
          "slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_fall": 20,
          "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1.0}


@pytest.fixture(scope="module")
def inv_view(tmp_path_factory):
    return discover("inv_1", out_dir=tmp_path_factory.mktemp("discovery"))


def inv_deck(view, **header):
    th = delay.Thresholds.from_header({**HEADER, **header})
    text = read_subckt(view["file"], view["cell"]).text
    arc = view["arcs"][0]
    return delay.ArcDeck(delay.arc_deck_text(view, text, TT, arc, arc["states"][0], th), TT, arc, th), th


# thresholds and edges

def test_ramp_is_slew_over_the_threshold_span_times_derate():
    th = delay.Thresholds.from_header({**HEADER, "slew_derate_from_library": 0.5})
    # 20-80% of a straight ramp is 0.6 of it; a derate of 0.5 halves the measured span.
    assert th.ramp_ns(0.12) == pytest.approx(0.12 * 0.5 / 0.6)
    th = delay.Thresholds.from_header({**HEADER, "slew_lower_threshold_pct_rise": 10,
                                       "slew_upper_threshold_pct_rise": 90, "slew_lower_threshold_pct_fall": 10,
                                       "slew_upper_threshold_pct_fall": 90})
    assert th.ramp_ns(0.12) == pytest.approx(0.15)


def test_missing_or_unequal_thresholds_fail():
    with pytest.raises(delay.MeasureError, match="slew_derate_from_library"):
        delay.Thresholds.from_header({k: v for k, v in HEADER.items() if k != "slew_derate_from_library"})
    with pytest.raises(delay.MeasureError, match="input_threshold_pct_fall"):
        delay.Thresholds.from_header({k: v for k, v in HEADER.items() if k != "input_threshold_pct_fall"})
    th = delay.Thresholds.from_header({**HEADER, "slew_upper_threshold_pct_fall": 70})
    with pytest.raises(delay.MeasureError, match="differ"):
        th.ramp_ns(0.1)


def test_output_edges_follow_the_sense():
    assert delay.output_edges("positive_unate") == ("rise", "fall")
    assert delay.output_edges("negative_unate") == ("fall", "rise")
    with pytest.raises(delay.MeasureError):
        delay.output_edges("non_unate")


# the step ceiling

def test_step_ceiling_without_a_delay_is_the_slew_share():
    assert delay.step_ceiling_ns(0.547, None) == pytest.approx(0.547 / 8)


def test_step_ceiling_by_hand_at_the_slow_ramp_of_mux2i_1_at_ss():
    # slew 547 ps, delay -4.5 ps: M5's 2 ps floor, three of them a step, against 68 ps for the slew's eighth
    assert delay.step_ceiling_ns(0.547, -0.0045) == pytest.approx(0.006)
    # delay 100 ps: the bound is 5 ps, and the slew's eighth (5 ps) is below three of them
    assert delay.step_ceiling_ns(0.04, 0.1) == pytest.approx(0.005)


@pytest.mark.parametrize("edge_ns, delay_ns, expected_ns", [
    (0.4, 0.3, 0.045),      # three bounds of 15 ps below the slew's eighth, 50 ps
    (0.3, 0.3, 0.0375),     # the slew's eighth below three bounds
    (0.3, -0.3, 0.0375),    # a negative delay's bound is its size's
])
def test_step_ceiling_takes_the_smaller_of_its_two_in_both_orders(edge_ns, delay_ns, expected_ns):
    assert delay.step_ceiling_ns(edge_ns, delay_ns) == pytest.approx(expected_ns)


@pytest.mark.parametrize("share, slew_rules", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_step_ceiling_just_either_side_of_where_the_bound_takes_over(share, slew_rules):
    edge_ns = 8 * 3 * 0.002 * share
    expected = edge_ns / 8 if slew_rules else 0.006
    assert delay.step_ceiling_ns(edge_ns, 0.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("share, floored", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_step_ceiling_just_either_side_of_its_floor(share, floored):
    edge_ns = 8 * delay.MIN_TMAX_NS * share
    expected = delay.MIN_TMAX_NS if floored else edge_ns / 8
    assert delay.step_ceiling_ns(edge_ns, None) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("edge_ns, delay_ns", [(0.0, None), (-0.1, 0.1), (math.nan, 0.1), (math.inf, None),
                                               (0.1, math.nan), (0.1, -math.inf)])
def test_step_ceiling_of_a_garbled_edge_or_delay_fails(edge_ns, delay_ns):
    with pytest.raises(delay.MeasureError, match="no step ceiling"):
        delay.step_ceiling_ns(edge_ns, delay_ns)


def test_a_run_whose_delay_is_small_beside_its_guess_is_run_again_at_the_bound_s_ceiling(inv_view, monkeypatch):
    """inv_1 at 1.5 ns and 0.5 fF falls 63 ps before the input's crossing with a 119 ps slew. At one
    bound a step, a guess of 500 ps sets the slew's eighth as the falling edge's first ceiling, and the
    run that stands, the second, takes the one the measured delay needs."""
    monkeypatch.setattr(delay, "BOUNDS_PER_STEP", 1)
    deck, _ = inv_deck(inv_view)
    first = deck.point(1.5, 0.0005)
    guess = {**first, "cell_fall": 0.5}
    runs = []
    command = deck.session.command

    def logged(text):
        runs.append(text)
        return command(text)
    monkeypatch.setattr(deck.session, "command", logged)
    found = deck.point(1.5, 0.0005, guess)
    deck.close()
    # the falling output's runs come first (a negative-unate arc), then the rising output's
    ceilings = [float(r.split()[1].removesuffix("n")) for r in runs if r.startswith("tran ")]
    assert ceilings[0] == pytest.approx(first["fall_transition"] / 8, rel=1e-5)
    needed = delay.step_ceiling_ns(found["fall_transition"], found["cell_fall"])
    assert needed < ceilings[0] / delay.COARSE_SLACK and ceilings[1] == pytest.approx(needed, rel=0.01)
    assert found["cell_fall"] == pytest.approx(first["cell_fall"], abs=delay.BOUNDS_PER_STEP * 0.002 * 0.2)


# max_capacitance search

def slew_point(rise_ns, fall_ns):
    return {"rise_transition": rise_ns, "fall_transition": fall_ns}


@pytest.mark.parametrize("rise_slower", [True, False])
def test_search_meets_the_slower_edge_in_both_orders(rise_slower):
    # Slower edge 0.04 + 20 ns/pF, the other 0.03 + 12 ns/pF: the limit 1.5 ns falls at 0.073 pF.
    def measure(load_pf):
        slow, fast = 0.04 + 20 * load_pf, 0.03 + 12 * load_pf
        return slew_point(slow, fast) if rise_slower else slew_point(fast, slow)
    assert grid.load_at_slew_pf(measure, 1.5) == pytest.approx(0.073, rel=1e-6)


def test_search_converges_on_a_curved_slew():
    load = grid.load_at_slew_pf(lambda c: slew_point(0.02 + 8 * c + 30 * c * c, 0.0), 1.5)
    assert 0.02 + 8 * load + 30 * load * load == pytest.approx(1.5, rel=grid.SLEW_MATCH_SHARE)


def test_search_just_past_its_step_count_fails():
    curved = lambda c: slew_point(0.02 + 8 * c + 300 * c * c, 0.0)  # noqa: E731
    with pytest.raises(grid.GridError, match="in 1 steps"):
        grid.load_at_slew_pf(curved, 1.5, steps=1)
    with pytest.raises(grid.GridError, match="does not change"):
        grid.load_at_slew_pf(lambda c: slew_point(0.3, 0.2), 1.5)


# the group without when

def state_point(rise_delay, fall_delay, rise_slew, fall_slew, rise_charge, fall_charge):
    return {"cell_rise": rise_delay, "cell_fall": fall_delay, "rise_transition": rise_slew,
            "fall_transition": fall_slew, "supply_charge_rise_pc": rise_charge, "supply_charge_fall_pc": fall_charge}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_default_group_takes_each_edge_from_its_slowest_state(order):
    # state a is slower rising, state b slower falling; each edge keeps its own state's slew and charge
    points = {"a": state_point(0.30, 0.10, 0.51, 0.52, 0.011, 0.012), "b": state_point(0.20, 0.15, 0.61, 0.62, 0.021, 0.022)}
    merged = grid.slowest({k: points[k] for k in order})
    assert merged["cell_rise"] == 0.30 and merged["rise_transition"] == 0.51
    assert merged["cell_fall"] == 0.15 and merged["fall_transition"] == 0.62
    assert merged["supply_charge_rise_pc"] == 0.011 and merged["supply_charge_fall_pc"] == 0.022


# one arc point in ngspice

def test_arc_point_equals_a_second_simulation(inv_view, tmp_path):
    """The session's point at 0.1225 ns and 5 fF against the same circuit in batch ngspice, written
    out in full; a swapped edge or a factor in the thresholds would miss by far more than 1%."""
    deck, th = inv_deck(inv_view)
    ours = deck.point(0.1224745, 0.005)
    deck.close()
    ramp = th.ramp_ns(0.1224745)
    subckt = read_subckt(inv_view["file"], inv_view["cell"]).text
    lines = ["* inv_1 written out in full", *kit.model_cards("tt"), ".temp 25", subckt,
             "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0",
             f"VA A 0 PWL(0 0 0.1n 0 {0.1 + ramp}n 1.8 3n 1.8 {3 + ramp}n 0)",
             "CL Y 0 5f", f"X1 {' '.join(inv_view['ports'])} {inv_view['cell']}",
             ".tran 0.5p 6n",
             ".meas tran tphl trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1",
             ".meas tran tplh trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1",
             ".meas tran tf trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1",
             ".meas tran tr trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1", ".end"]
    (tmp_path / "batch.sp").write_text("\n".join(lines) + "\n")
    out = tools.run(["ngspice", "-b", "batch.sp"], cwd=tmp_path, capture_output=True, text=True,
                    env={"HOME": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    got = {m[0]: float(m[1]) * 1e9 for m in re.findall(r"^(tphl|tplh|tf|tr)\s*=\s*([-+\d.eE]+)", out.stdout, re.M)}
    assert set(got) == {"tphl", "tplh", "tf", "tr"}, out.stdout[-2000:]
    assert ours["cell_fall"] == pytest.approx(got["tphl"], rel=0.01)
    assert ours["cell_rise"] == pytest.approx(got["tplh"], rel=0.01)
    assert ours["fall_transition"] == pytest.approx(got["tf"], rel=0.01)
    assert ours["rise_transition"] == pytest.approx(got["tr"], rel=0.01)
    assert ours["cell_rise"] > 1.3 * ours["cell_fall"]   # the hvt pull-up is the slower edge


def test_short_window_is_widened_and_a_capped_one_fails(inv_view, monkeypatch):
    deck, _ = inv_deck(inv_view)
    generous = deck.point(0.0531329, 0.03)
    tiny = {"cell_rise": 0.001, "cell_fall": 0.001, "rise_transition": 0.001, "fall_transition": 0.001}
    widened = deck.point(0.0531329, 0.03, tiny)
    for name in delay.TIMING:
        assert widened[name] == pytest.approx(generous[name], rel=0.005)
    monkeypatch.setattr(delay, "MAX_RERUNS", 0)
    with pytest.raises(delay.MeasureError, match="1 tries"):
        deck.point(0.0531329, 0.03, tiny)
    deck.close()


def test_max_capacitance_is_where_a_direct_run_reaches_the_limit(inv_view):
    """The load found by the search, run once more directly: its slower slew is the limit."""
    deck, _ = inv_deck(inv_view)
    known = []

    def measure(load_pf):
        known.append((load_pf, deck.point(0.1224745, load_pf, delay.guess_at(known, load_pf))))
        return known[-1][1]
    load = grid.load_at_slew_pf(measure, 1.5)
    direct = deck.point(0.1224745, load)
    deck.close()
    assert grid.slowest_slew_ns(direct) == pytest.approx(1.5, rel=0.01)


# a corner build

def test_build_leaves_out_a_failing_cell_and_writes_the_rest(inv_view, tmp_path, monkeypatch):
    """A view whose arc claims the wrong sense can never be measured: that cell is reported and left
    out, and no value stands in for it; the good cell is written and OpenSTA reads the file."""
    monkeypatch.setattr(grid, "MAX_ROUNDS", 0)   # the header's grid only: refinement has its own tests
    views = tmp_path / "views"
    views.mkdir()
    (views / "inv_1.json").write_text(json.dumps(inv_view))
    broken = json.loads(json.dumps(inv_view))
    broken["cell"] = kit.full_name("nand2_1")
    nand = discover("nand2_1", out_dir=tmp_path / "nand")
    broken.update({k: nand[k] for k in ("file", "ports", "inputs", "outputs", "functions", "arcs")})
    broken["arcs"][0]["timing_sense"] = "positive_unate"
    (views / "nand2_1.json").write_text(json.dumps(broken))
    out = tmp_path / "lib" / "kerrow__tt_025C_1v80.lib"
    outcome = library.build([TT.name], [kit.full_name("inv_1"), kit.full_name("nand2_1")], out.parent,
                            discovery_dir=views, workers=2, run_root=tmp_path / "run",
                            command="test_characterise", log=lambda *_: None)
    written, failed, _ = outcome[TT.name]
    assert written == [kit.full_name("inv_1")]
    assert set(failed) == {"nand2_1"} and "max_load" in failed["nand2_1"]
    text = out.read_text()
    assert "nand2_1" not in text and 'cell ("sky130_fd_sc_hd__inv_1")' in text
    assert text.startswith("/* Generated by Kerrow") and "test_characterise" in text.split("\n")[0]
    done = tools.run(["sta", "-no_init", "-exit", str(Path(__file__).parent / "cases/liberty/read_liberty.tcl")],
                     capture_output=True, text=True,
                     env={"KERROW_LIB": str(out), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    assert "kerrow_cell_count 1" in done.stdout


def test_missing_view_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="kerrow discover inv_1"):
        library.load_view("inv_1", tmp_path)


# pacing over the output edge

class AlterLog:
    """A session that keeps the alters a deck makes."""

    def __init__(self):
        self.alters = []

    def alter(self, text):
        self.alters.append(text)


def paced_deck(edge_source="vedge"):
    th = delay.Thresholds.from_header(HEADER)
    arc = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate"}
    return delay.ArcDeck(None, TT, arc, th, session=AlterLog(), supply=None, source="va", load="cload_y",
                         edge_source=edge_source)


RAMP_NS, DELAY_NS, SLEW_NS = 2.5, 0.2, 0.12


def test_paced_over_just_inside_and_just_past_each_end():
    deck = paced_deck()
    t = delay.ArcDeck.times(RAMP_NS, 1.0)
    crossing = float(t["t_start_ns"]) + 0.5 * RAMP_NS + DELAY_NS
    low, high = crossing - 0.75 * SLEW_NS, crossing + 0.75 * SLEW_NS
    assert deck.paced_over((low - 1e-6, high + 1e-6), t, RAMP_NS, DELAY_NS, SLEW_NS)
    assert not deck.paced_over((low + 1e-6, high + 1e-6), t, RAMP_NS, DELAY_NS, SLEW_NS)
    assert not deck.paced_over((low - 1e-6, high - 1e-6), t, RAMP_NS, DELAY_NS, SLEW_NS)
    assert deck.paced_over(None, t, RAMP_NS, DELAY_NS, SLEW_NS)


def test_paced_over_an_edge_that_starts_before_the_ramp_needs_the_span_from_the_ramp_start():
    deck = paced_deck()
    t = delay.ArcDeck.times(RAMP_NS, 1.0)
    start = float(t["t_start_ns"])
    # crossing 0.05 ns after the ramp starts, three quarters of the slew reach 0.04 ns before it
    delay_ns = 0.05 - 0.5 * RAMP_NS
    assert deck.paced_over((start - 1e-6, start + 1.0), t, RAMP_NS, delay_ns, SLEW_NS)
    assert not deck.paced_over((start + 1e-6, start + 1.0), t, RAMP_NS, delay_ns, SLEW_NS)


@pytest.mark.parametrize("share, paces", [(1.0, True), (1.0 - 1e-6, False)])
def test_pace_lays_corners_only_where_the_ramp_ceiling_reaches_the_gain(share, paces):
    deck = paced_deck()
    t = delay.ArcDeck.times(RAMP_NS, 1.0)
    step_ns = RAMP_NS / delay.STEPS_PER_EDGE / delay.PACED_GAIN / share
    span = deck.pace(t, RAMP_NS, step_ns, SLEW_NS, DELAY_NS)
    [alter] = deck.session.alters
    if not paces:
        assert span is None and alter == "@vedge[pwl] = [ 0 0 1 0 ]"
        return
    crossing = float(t["t_start_ns"]) + 0.5 * RAMP_NS + DELAY_NS
    reach = delay.PACED_REACH_SLEWS * SLEW_NS + delay.PACED_REACH_DELAY * DELAY_NS
    spacing = delay.PACED_CORNER_STEPS * step_ns
    assert span[0] == pytest.approx(crossing - reach) and crossing + reach <= span[1] < crossing + reach + spacing
    corners = alter.removeprefix("@vedge[pwl] = [ 0 0 ").removesuffix(" ]").split()
    times = [float(c.removesuffix("n")) for c in corners[::2]]
    assert corners[1::2] == ["0", "1"] * (len(times) // 2) + ["0"] * (len(times) % 2)
    assert times[0] == pytest.approx(span[0], abs=1e-5) and times[-1] == pytest.approx(span[1], abs=1e-5)
    assert all(b - a == pytest.approx(spacing, abs=2e-5) for a, b in zip(times, times[1:]))
    assert deck.paced_over(span, t, RAMP_NS, DELAY_NS, SLEW_NS)


def test_pace_without_an_edge_source_or_a_delay_lays_no_corners():
    t = delay.ArcDeck.times(RAMP_NS, 1.0)
    plain = paced_deck(edge_source=None)
    assert plain.pace(t, RAMP_NS, 0.001, SLEW_NS, DELAY_NS) is None and plain.session.alters == []
    first = paced_deck()
    assert first.pace(t, RAMP_NS, 0.001, SLEW_NS, None) is None
    assert first.session.alters == ["@vedge[pwl] = [ 0 0 1 0 ]"]


def guess_point(delay_ns):
    return {"cell_rise": delay_ns, "cell_fall": delay_ns, "rise_transition": delay_ns / 2,
            "fall_transition": delay_ns / 2}


@pytest.mark.parametrize("order", [1, -1])
def test_a_guess_through_one_load_printed_twice_takes_the_nearer_alone(order):
    known = [(0.005865585539851699, guess_point(0.100)), (0.00586558554, guess_point(0.101))][::order]
    guess = delay.guess_at(known, 0.02)
    assert guess["cell_rise"] in (0.100, 0.101)
    # two loads apart extrapolate along their line
    line = delay.guess_at([(0.01, guess_point(0.1)), (0.005, guess_point(0.08))][::order], 0.02)
    assert line["cell_fall"] == pytest.approx(0.14)


# the supply window

class Vectors:
    """A session whose last run left these vectors: time, the supply's current and the output."""

    def __init__(self, time_s, current_a, out_v):
        self.found = {"time": np.asarray(time_s, float), "i(vvpwr)": -np.asarray(current_a, float),
                      "v(y)": np.asarray(out_v, float)}

    def vector(self, name):
        return self.found[name.lower()]


def window_deck(time_s, current_a, out_v):
    th = delay.Thresholds.from_header(HEADER)
    arc = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate"}
    return delay.ArcDeck(None, TT, arc, th, session=Vectors(time_s, current_a, out_v), supply="VPWR")


def test_charge_to_come_carries_the_last_two_quarters_on():
    assert delay.charge_to_come(2e-17, 1e-17) == pytest.approx(1e-17)
    assert delay.charge_to_come(-4e-17, -1e-17) == pytest.approx(1e-17 / 3)
    assert delay.charge_to_come(3e-17, 0.0) == 0.0
    # a tail that does not decay, or turns sign, has no end in sight
    for third, last in ((1e-17, 1e-17), (1e-17, 2e-17), (1e-17, -0.5e-17), (0.0, 1e-17)):
        assert delay.charge_to_come(third, last) == math.inf


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_supply_settles_just_inside_its_share_either_way(sign):
    """A fall figure of 1 fC: 1% of it and the floor allow 2e-17 C to come. The last two quarters halve,
    so what is to come equals the last quarter beyond the resting current's 1e-18 C."""
    deck = window_deck([0.0], [0.0], [0.0])
    deck.resting[0] = 1e-9
    found = {"supply_charge_fall_pc": sign * 1e-3}
    bound = delay.SUPPLY_TAIL_SHARE * 1e-15 + delay.SUPPLY_FLOOR_C
    for share, settled in ((0.995, True), (1.005, False)):
        last = sign * share * bound
        quarters = [2 * last + 1e-18, last + 1e-18]
        assert deck.supply_settled((quarters, 1e-9), found, "fall", 0, 0.0) is settled, share
    # half the load's C vdd comes off the rising figure first: 1.5 fC less 0.5 fF at 1.8 V leaves 1.05 fC
    rise = {"supply_charge_rise_pc": 1.5e-3}
    deck.resting[1.8] = 0.0
    last = delay.SUPPLY_TAIL_SHARE * 1.05e-15 + delay.SUPPLY_FLOOR_C
    assert deck.supply_settled(([2 * 0.995 * last, 0.995 * last], 1e-9), rise, "rise", 1.8, 0.0005)
    assert not deck.supply_settled(([2 * 1.005 * last, 1.005 * last], 1e-9), rise, "rise", 1.8, 0.0005)


def test_a_rising_load_s_own_last_charge_is_no_tail_of_the_cell():
    """The load of 1 pF takes 10 fC over the last half of the window, from 1.78 V to 1.79 V at an even
    pace: its charge is not the cell's, and what the run left owed to the load is added."""
    time_s = np.linspace(0.0, 4e-9, 401)
    late = np.arange(401) >= 200
    out_v = np.where(late, 1.78 + 0.01 * (time_s - time_s[200]) / (time_s[400] - time_s[200]), 1.78)
    current_a = np.where(late, 1e-12 * 0.01 / (time_s[400] - time_s[200]), 0.0)
    current_a[:100] = 1e-3
    found = window_deck(time_s, current_a, out_v).supply_figures(0.0, "rise", 1.0)
    quarters, quarter_s = found["supply_tail"]
    assert quarters == pytest.approx([0.0, 0.0], abs=1e-20) and quarter_s == pytest.approx(1e-9)
    owed_pc = 1.0 * (1.8 - 1.79)
    assert found["supply_charge_rise_pc"] == pytest.approx(np.trapezoid(current_a, time_s) * 1e12 + owed_pc)
    assert found["window_rise_ns"] == pytest.approx(4.0)


def test_a_window_of_too_few_points_fails():
    with pytest.raises(delay.MeasureError, match="fewer than 3 time points"):
        window_deck([0.0, 1e-9], [1e-6, 1e-6], [0.0, 0.0]).supply_figures(0.0, "fall", 0.0)


@pytest.fixture(scope="module")
def maj_view(tmp_path_factory):
    return discover("maj3_4", out_dir=tmp_path_factory.mktemp("discovery"))


def test_fall_energy_window_waits_for_the_supply_not_the_output(maj_view, tmp_path, monkeypatch):
    """maj3_4 B falling at 0.01 ns into 0.5 fF, A low and C high: a node of the first stage charges
    for about a nanosecond after X has fallen. The session's supply charge against the same edge
    written out in full with a 5 ns wait; the window the output alone sets (0.33 ns) holds 70% of it."""
    th = delay.Thresholds.from_header(HEADER)
    arc = next(a for a in maj_view["arcs"] if a["related_pin"] == "B")
    state = next(s for s in arc["states"] if s["side"] == {"A": 0, "C": 1})
    subckt = read_subckt(maj_view["file"], maj_view["cell"]).text
    deck = delay.ArcDeck(delay.arc_deck_text(maj_view, subckt, TT, arc, state, th), TT, arc, th)
    ours = deck.point(0.01, 0.0005)
    deck.close()
    assert ours["window_fall_ns"] > 3 * ours["window_rise_ns"]
    ramp = th.ramp_ns(0.01)
    start = float(delay.ArcDeck.times(ramp, 1.0)["t_start_ns"])
    lines = ["* maj3_4 fall energy written out in full", *kit.model_cards("tt"), ".temp 25", subckt,
             "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0", "VA A 0 0", "VC C 0 1.8",
             f"VB B 0 PWL(0 1.8 {start}n 1.8 {start + ramp}n 0)", "CL X 0 0.5f",
             f"X1 {' '.join(maj_view['ports'])} {maj_view['cell']}", ".options reltol=1e-5", ".tran 1p 5n",
             f".meas tran charge integ i(VVPWR) from={start}n to=5n", ".end"]
    (tmp_path / "batch.sp").write_text("\n".join(lines) + "\n")
    out = tools.run(["ngspice", "-b", "batch.sp"], cwd=tmp_path, capture_output=True, text=True,
                    env={"HOME": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = re.findall(r"^charge\s*=\s*([-+\d.eE]+)", out.stdout, re.M)
    assert found, out.stdout[-2000:]
    assert ours["supply_charge_fall_pc"] == pytest.approx(-float(found[0]) * 1e12, rel=0.01)


def test_a_supply_that_never_settles_fails_after_its_longer_runs(inv_view, monkeypatch):
    deck, _ = inv_deck(inv_view)
    monkeypatch.setattr(delay, "SUPPLY_TAIL_SHARE", -1.0)
    monkeypatch.setattr(delay, "SUPPLY_FLOOR_C", -1.0)
    monkeypatch.setattr(delay, "SUPPLY_RERUNS", 1)
    with pytest.raises(delay.MeasureError, match=r"still draws after a window of [\d.]+ ns \(1 longer runs\)"):
        deck.point(0.0531329, 0.03)
    deck.close()
