import ast
import json
import re
from pathlib import Path

import networkx
import numpy as np
import pytest

from kerrow import corners, ngspice
from kerrow.characterise import delay
from kerrow.characterise.library import header_thresholds
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import reader
from kerrow.liberty.header import read_header
from kerrow.liberty.table import Table
from kerrow.report import pulse as report
from kerrow.report.pulse import PulseReportError
from kerrow.studies import delay_line, pulse, reference
from kerrow.studies.delay_line import CHECK_NS, PulseError

ROOT = Path(__file__).resolve().parents[1]
CHAIN_LIB = Path(__file__).parent / "cases" / "pulse" / "chain.lib"
TT_LIB = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
MAJ3 = "sky130_fd_sc_hd__maj3_4"
VDD = 1.8


# Eq. 2

@pytest.mark.parametrize("tp_lh, tp_hl, narrowing", [(0.150, 0.100, "high"), (0.100, 0.150, "low")])
def test_eq2_hand_calculation_narrowing_pulse_dies_at_stage_20(tp_lh, tp_hl, narrowing):
    # |tpLH - tpHL| is 50 ps: a 1 ns pulse loses 0.5 ns in 10 stages and all of it in 20
    assert delay_line.narrowing_polarity(tp_lh, tp_hl) == narrowing
    widths = delay_line.predicted_widths(1.0, tp_lh, tp_hl, narrowing)
    assert len(widths) == 20
    assert widths[9] == pytest.approx(0.5, abs=1e-12)
    assert widths[19] == pytest.approx(0.0, abs=1e-9)
    assert delay_line.predicted_death(1.0, tp_lh, tp_hl, narrowing) == 20


@pytest.mark.parametrize("tp_lh, tp_hl, widening", [(0.150, 0.100, "low"), (0.100, 0.150, "high")])
def test_eq2_hand_calculation_widening_pulse_never_dies(tp_lh, tp_hl, widening):
    assert delay_line.other_polarity(delay_line.narrowing_polarity(tp_lh, tp_hl)) == widening
    widths = delay_line.predicted_widths(1.0, tp_lh, tp_hl, widening)
    assert widths[9] == pytest.approx(1.5, abs=1e-12) and widths[19] == pytest.approx(2.0, abs=1e-12)
    assert delay_line.predicted_death(1.0, tp_lh, tp_hl, widening) is None


@pytest.mark.parametrize("width_ns, death", [(0.95, 19), (0.999, 20), (1.0, 20), (1.001, None)])
def test_eq2_hand_calculation_at_and_either_side_of_the_bound(width_ns, death):
    assert delay_line.predicted_death(width_ns, 0.150, 0.100, "high") == death


def test_eq2_hand_calculation_of_the_bound_itself():
    assert delay_line.difference_ns(0.150, 0.100) == pytest.approx(0.05, abs=1e-12)
    assert delay_line.difference_ns(0.100, 0.150) == pytest.approx(0.05, abs=1e-12)
    assert delay_line.eq2_stages(1.0, 0.150, 0.100) == pytest.approx(20.0, abs=1e-9)
    assert delay_line.eq2_stages(1.0, 0.100, 0.150) == pytest.approx(20.0, abs=1e-9)


def test_eq2_hand_calculation_of_the_width_that_dies_at_stage_12():
    width = delay_line.width_for_death(0.150, 0.100, 12)
    assert width == pytest.approx(0.575, abs=1e-12)
    assert delay_line.predicted_death(width, 0.150, 0.100, "high") == 12


def test_equal_delays_narrow_no_pulse():
    with pytest.raises(PulseError, match="no pulse narrows"):
        delay_line.narrowing_polarity(0.12, 0.12)


# the death detector

TIME_S = np.arange(8) * 1e-9
# crosses 0.9 V going up at 1 + 0.5 / 1.0 ns and going down at 4 + 0.3 / 1.0 ns
HIGH_GOING = np.array([0.0, 0.4, 1.4, 1.8, 1.2, 0.2, 0.0, 0.0])
LOW_GOING = VDD - HIGH_GOING


@pytest.mark.parametrize("volts, polarity", [(HIGH_GOING, "high"), (LOW_GOING, "low")])
def test_a_full_pulse_gives_both_crossings_and_its_width(volts, polarity):
    found = pulse.node_pulse(TIME_S, volts, VDD, polarity)
    assert found["lead_ns"] == pytest.approx(1.5, abs=1e-12)
    assert found["trail_ns"] == pytest.approx(4.3, abs=1e-12)
    assert found["width_ns"] == pytest.approx(2.8, abs=1e-12)
    assert found["peak_share"] == pytest.approx(1.0)


@pytest.mark.parametrize("volts, polarity", [(np.array([0.0, 0.4, 1.4, 1.8, 1.8, 1.8, 1.8, 1.8]), "high"),
                                             (VDD - np.array([0.0, 0.4, 1.4, 1.8, 1.8, 1.8, 1.8, 1.8]), "low")],
                         ids=["rises and stays high", "falls and stays low"])
def test_a_pulse_without_its_second_crossing_has_no_width(volts, polarity):
    found = pulse.node_pulse(TIME_S, volts, VDD, polarity)
    assert found["lead_ns"] == pytest.approx(1.5, abs=1e-12)
    assert found["trail_ns"] is None and found["width_ns"] is None


@pytest.mark.parametrize("volts, polarity", [(np.array([0.0, 0.3, 0.8, 0.5, 0.1, 0.0, 0.0, 0.0]), "high"),
                                             (VDD - np.array([0.0, 0.3, 0.8, 0.5, 0.1, 0.0, 0.0, 0.0]), "low")])
def test_a_runt_below_half_the_swing_has_neither_crossing(volts, polarity):
    found = pulse.node_pulse(TIME_S, volts, VDD, polarity)
    assert (found["lead_ns"], found["trail_ns"], found["width_ns"]) == (None, None, None)
    assert found["peak_share"] == pytest.approx(0.8 / VDD)


@pytest.mark.parametrize("volts, polarity", [(LOW_GOING, "high"), (HIGH_GOING, "low")])
def test_a_node_read_with_the_wrong_polarity_fails(volts, polarity):
    with pytest.raises(PulseError, match=f"not at the resting level of a {polarity}-going pulse"):
        pulse.node_pulse(TIME_S, volts, VDD, polarity)


@pytest.mark.parametrize("edge, crossing", [("rise", 0.5), ("fall", 1.5)])
def test_a_crossing_is_the_first_of_its_edge(edge, crossing):
    volts = np.array([0.0, 1.8, 0.0, 1.8, 0.0])
    assert pulse.crossing_ns(TIME_S[:5], volts, 0.9, edge) == pytest.approx(crossing, abs=1e-12)


def test_a_waveform_that_never_reaches_the_level_has_no_crossing():
    assert pulse.crossing_ns(TIME_S[:5], np.array([0.0, 0.8, 0.2, 0.8, 0.0]), 0.9, "rise") is None


def nodes(*widths):
    return [{"width_ns": w} for w in widths]


@pytest.mark.parametrize("pulses, death", [
    (nodes(1.0, 0.9, None, 0.7, None), 2), (nodes(1.0, None, 0.8, None, 0.6), 1),
    (nodes(None, 0.9, 0.8), None), (nodes(1.0, 0.9, 0.8), None), (nodes(1.0, 0.9, 0.8, None), 3)],
    ids=["dead at 2 and 4", "dead at 1 and 3", "the input is not counted", "all live", "dead at the last"])
def test_death_is_the_first_stage_without_a_width(pulses, death):
    assert pulse.death_stage(pulses) == death


# the operating point

SLEWS = [0.01, 0.2]     # ns
LOADS = [0.001, 0.02]   # pF
CELL_RISE = Table(SLEWS, LOADS, [[0.101, 0.182], [0.137, 0.224]])
CELL_FALL = Table(SLEWS, LOADS, [[0.153, 0.246], [0.198, 0.291]])
RISE_TRANSITION = Table(SLEWS, LOADS, [[0.021, 0.094], [0.043, 0.117]])
FALL_TRANSITION = Table(SLEWS, LOADS, [[0.018, 0.071], [0.039, 0.088]])
CAPACITANCE = {"capacitance": 0.008, "rise_capacitance": 0.004, "fall_capacitance": 0.012}


def tables(rise_transition=RISE_TRANSITION, fall_transition=FALL_TRANSITION):
    return {"cell_rise": CELL_RISE, "cell_fall": CELL_FALL, "rise_transition": rise_transition,
            "fall_transition": fall_transition}


def test_operating_point_is_the_fixed_point_at_each_edges_own_load():
    found = pulse.operating_point(tables(), CAPACITANCE, "small tables")
    for edge, transition, cell, load, other_load in [("rise", RISE_TRANSITION, CELL_RISE, 0.004, 0.012),
                                                     ("fall", FALL_TRANSITION, CELL_FALL, 0.012, 0.004)]:
        point = found[edge]
        slew = point["slew_ns"]
        assert point["load_pf"] == load
        assert abs(transition.lookup(slew, load) - slew) <= reference.SETTLED_SHARE * slew
        # the other edge's load is no fixed point: a swap of the capacitances shows
        assert abs(transition.lookup(slew, other_load) - slew) > 5 * reference.SETTLED_SHARE * slew
        assert point["delay_ns"] == pytest.approx(cell.lookup(slew, load), rel=1e-12)
        assert abs(cell.lookup(slew, other_load) - point["delay_ns"]) > 0.01
    assert abs(found["rise"]["delay_ns"] - CELL_FALL.lookup(found["rise"]["slew_ns"], 0.004)) > 0.01


def linear_transition(b):
    """0.1 + b (s - 0.1) at the 0.004 pF load, and 2 ns/pF more a pF: linear on each axis, so the
    bilinear lookup is exact. From 0.05 ns each pass shrinks the slew's distance to 0.1 ns by b."""
    return Table(SLEWS, LOADS, [[0.1 + b * (s - 0.1) + 2 * (c - 0.004) for c in LOADS] for s in SLEWS])


def passes_by_hand(transition, load):
    """The passes settle takes: the first pass whose result moves the slew by at most the share."""
    x, n = reference.FIRST_SLEW_NS, 1
    while abs(transition.lookup(x, load) - x) > reference.SETTLED_SHARE * x:
        x, n = transition.lookup(x, load), n + 1
    return n


def test_an_iteration_settling_at_the_last_allowed_pass_does_not_fail():
    transition = linear_transition(0.81)
    assert passes_by_hand(transition, 0.004) == reference.MAX_PASSES == 12
    found = pulse.operating_point(tables(rise_transition=transition), CAPACITANCE, "last pass")
    assert found["rise"]["passes"] == 12


def test_an_iteration_one_pass_past_the_count_fails():
    transition = linear_transition(0.815)
    assert passes_by_hand(transition, 0.004) == 13
    with pytest.raises(PulseError, match="one short rise: the slew did not settle in 12 passes"):
        pulse.operating_point(tables(rise_transition=transition), CAPACITANCE, "one short")


def test_a_transition_that_doubles_the_slew_fails_naming_the_count():
    doubling = Table(SLEWS, LOADS, [[2 * s, 2 * s + 0.001] for s in SLEWS])
    with pytest.raises(PulseError, match="doubling fall: the slew did not settle in 12 passes"):
        pulse.operating_point(tables(fall_transition=doubling), CAPACITANCE, "doubling")


# the chain's cell

@pytest.mark.parametrize("measured, chosen", [
    ([{"name": "a", "difference_ns": 0.08}, {"name": "b", "difference_ns": 0.137}], "b"),
    ([{"name": "b", "difference_ns": 0.137}, {"name": "a", "difference_ns": 0.08}], "b"),
    ([{"name": "a", "difference_ns": 0.1}, {"name": "b", "difference_ns": 0.1}], "a")],
    ids=["largest last", "largest first", "equal"])
def test_largest_difference_is_picked_in_either_order(measured, chosen):
    assert pulse.largest_difference(measured)["name"] == chosen


def test_no_candidate_fails():
    with pytest.raises(PulseError, match="no candidate"):
        pulse.largest_difference([])


# the library

def test_the_small_library_gives_the_arcs_tables_and_capacitances():
    found, capacitance = pulse.chain_arc(CHAIN_LIB, "pulse_and2", "A", "X", "B")
    assert capacitance == {"capacitance": 0.0031, "rise_capacitance": 0.0033, "fall_capacitance": 0.0029}
    assert {k: (t.index_1, t.index_2, t.rows) for k, t in found.items()} == {
        "cell_rise": (SLEWS, LOADS, [[0.101, 0.182], [0.137, 0.224]]),
        "cell_fall": (SLEWS, LOADS, [[0.153, 0.246], [0.198, 0.291]]),
        "rise_transition": (SLEWS, LOADS, [[0.021, 0.094], [0.043, 0.117]]),
        "fall_transition": (SLEWS, LOADS, [[0.018, 0.071], [0.039, 0.088]])}
    # pin B has a timing group but no capacitance: only A is listed
    assert reader.pin_capacitances(CHAIN_LIB, "pulse_and2") == {"A": capacitance}


@pytest.mark.parametrize("related_pin, when, missing", [
    ("A", "!B", "cell_rise of A->X when !B"), ("A", None, "cell_rise of A->X when (none)"),
    ("C", "B", "cell_rise of C->X when B"), ("B", "A", "pin B has no capacitance")])
def test_an_arc_or_state_the_library_lacks_fails_naming_it(related_pin, when, missing):
    with pytest.raises(PulseError, match=re.escape(f"{CHAIN_LIB}: pulse_and2 ") + ".*" + re.escape(missing)):
        pulse.chain_arc(CHAIN_LIB, "pulse_and2", related_pin, "X", when)


def test_a_missing_library_fails_naming_it(tmp_path):
    path = tmp_path / "kerrow__nokit.lib"
    with pytest.raises(PulseError, match=re.escape(f"{path}: no such library")):
        pulse.chain_arc(path, "pulse_and2", "A", "X", "B")


def cut_before_last_brace(text):
    return text[:text.rindex("}")]


@pytest.mark.parametrize("garble, reason", [
    (lambda t: "this is not a Liberty file\n", "0 cell groups named pulse_and2"),
    (lambda t: cut_before_last_brace(cut_before_last_brace(t)), "not closed before the end of the file"),
    (lambda t: cut_before_last_brace(cut_before_last_brace(t)) + "}\n", "not closed before the next cell"),
    (lambda t: cut_before_last_brace(cut_before_last_brace(t)) + 'cell ("pulse_buf") {\n area : 1;\n}\n}\n',
     "not closed before the next cell"),
    (lambda t: t.replace("rise_capacitance : 0.0033;", ""), "pin A: expected one rise_capacitance, found 0"),
    (lambda t: t.replace("rise_capacitance : 0.0033;", "rise_capacitance : 0.0033; rise_capacitance : 0.0034;"),
     "pin A: expected one rise_capacitance, found 2"),
    (lambda t: t.replace("fall_capacitance : 0.0029", "fall_capacitance : abc"),
     "fall_capacitance 'abc' is not a positive number"),
    (lambda t: t.replace("fall_capacitance : 0.0029", "fall_capacitance : 2.9ff"), "'2.9ff' is not a positive number"),
    (lambda t: t.replace("fall_capacitance : 0.0029", "fall_capacitance : nan"), "'nan' is not a positive number"),
    (lambda t: t.replace("fall_capacitance : 0.0029", "fall_capacitance : -0.0029"),
     "'-0.0029' is not a positive number")],
    ids=["not Liberty", "cut short in the cell", "cell left open", "cell left open before another",
         "no rise_capacitance", "two rise_capacitance",
         "a word", "a unit", "nan", "negative"])
def test_a_garbled_library_fails_naming_it(tmp_path, garble, reason):
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    path.write_text(garble(CHAIN_LIB.read_text()))
    with pytest.raises(PulseError, match=re.escape(f"{path}: ") + ".*" + re.escape(reason)):
        pulse.chain_arc(path, "pulse_and2", "A", "X", "B")


def test_maj3_4_c_to_x_reads_from_the_committed_library():
    text = TT_LIB.read_text()
    cell = text[text.index(f'cell ("{MAJ3}")'):]
    pin_c = cell[cell.index('pin ("C")'):]
    by_file = {k: float(re.search(rf"\b{k} : ([0-9.e-]+);", pin_c).group(1)) for k in reader.CAPACITANCES}
    found, capacitance = pulse.chain_arc(TT_LIB, MAJ3, "C", "X", "!A&B")
    assert capacitance == by_file
    assert by_file["rise_capacitance"] != by_file["fall_capacitance"]
    assert set(found) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


# the input pulse and the deck

@pytest.mark.parametrize("polarity, rest, peak", [("high", 0.0, VDD), ("low", VDD, 0.0)])
def test_the_input_pulse_crosses_half_the_swing_width_apart(polarity, rest, peak):
    pwl, end_ns = pulse.input_pwl(polarity, 0.3, 0.06, 0.14, VDD)
    words = pwl.split()
    times = [float(w.rstrip("n")) for w in words[0::2]]
    volts = np.array([float(w) for w in words[1::2]])
    assert list(volts) == [rest, rest, peak, peak, rest] and times[-1] == pytest.approx(end_ns)
    # the 50% crossings of straight ramps are their midpoints
    assert (times[3] + times[4]) / 2 - (times[1] + times[2]) / 2 == pytest.approx(0.3, abs=1e-8)
    assert (times[2] - times[1], times[4] - times[3]) == (pytest.approx(0.06), pytest.approx(0.14))
    found = pulse.node_pulse(np.array(times) * 1e-9, volts, VDD, polarity)
    assert found["width_ns"] == pytest.approx(0.3, abs=1e-8)


@pytest.mark.parametrize("width_ns, fails", [(0.099, True), (0.101, False)])
def test_a_pulse_shorter_than_its_ramps_fails(width_ns, fails):
    if fails:
        with pytest.raises(PulseError, match="shorter than its ramps"):
            pulse.input_pwl("high", width_ns, 0.06, 0.14, VDD)
    else:
        assert pulse.input_pwl("high", width_ns, 0.06, 0.14, VDD)[1] > 0.1


@pytest.fixture(scope="module")
def maj3_4(tmp_path_factory):
    """maj3_4's view, found from the kit, and its subcircuit text."""
    view = discover("maj3_4", out_dir=tmp_path_factory.mktemp("discovery"))
    return view, read_subckt(view["file"], view["cell"]).text


@pytest.fixture(scope="module")
def tt():
    corner = corners.corner("tt_025C_1v80")
    return corner, delay.Thresholds.from_header(header_thresholds(read_header(corners.header_liberty(corner))))


def c_to_x(view):
    arc = next(a for a in view["arcs"] if (a["related_pin"], a["pin"]) == ("C", "X"))
    return arc, next(s for s in arc["states"] if s["when"] == "!A&B")


# the library's tt point of C->X when !A&B, rounded
POINT = {"rise": {"slew_ns": 0.035, "load_pf": 0.0039, "passes": 2, "delay_ns": 0.12},
         "fall": {"slew_ns": 0.045, "load_pf": 0.0039, "passes": 2, "delay_ns": 0.26}}


def test_the_chain_deck_has_one_loading_stage_and_saves_only_the_chain(maj3_4, tt):
    view, subckt = maj3_4
    corner, th = tt
    arc, state = c_to_x(view)
    text = pulse.chain_deck_text(view, subckt, corner, arc, state, th, POINT, "low", 0.5, stages=3)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("X") and line.split()[0].startswith("Xs")] == [
        f"Xs{k} A B n{k - 1} VGND VNB VPB VPWR n{k} {MAJ3}" for k in range(1, 5)]
    assert "VA A 0 0" in lines and "VB B 0 1.8" in lines
    assert [line for line in lines if line.startswith(".save")] == [".save v(n0) v(n1) v(n2) v(n3)"]
    # a low-going pulse leads with the fall: its first ramp takes the fall slew
    pwl, end_ns = pulse.input_pwl("low", 0.5, th.ramp_ns(0.045), th.ramp_ns(0.035), VDD)
    assert f"Vin n0 0 PWL({pwl})" in lines
    tstop = end_ns + pulse.window_ns(POINT, 3)
    assert f".tran 0.00875n {tstop:.6g}n 0 0.00875n" in lines


# the second simulation

@pytest.mark.parametrize("chain_ns, alone_ns, agrees", [(0.5, 0.5009, True), (0.5009, 0.5, True),
                                                        (0.5, 0.5011, False), (0.5011, 0.5, False)])
def test_check_agrees_within_its_bound_in_either_order(chain_ns, alone_ns, agrees):
    assert CHECK_NS == 0.001
    assert pulse.check_agrees(chain_ns, alone_ns) is agrees


def test_a_two_stage_maj3_4_chain_narrows_the_low_pulse_and_widens_the_high(maj3_4, tt):
    view, subckt = maj3_4
    corner, th = tt
    arc, state = c_to_x(view)
    width = {}
    for polarity in ("low", "high"):
        text = pulse.chain_deck_text(view, subckt, corner, arc, state, th, POINT, polarity, 0.8, stages=2)
        found = pulse.chain_job(text, pulse.chain_params(corner, polarity, 2))
        assert found["death"] is None and found["pulses"][0]["width_ns"] == pytest.approx(0.8, abs=1e-6)
        width[polarity] = found["pulses"][2]["width_ns"]
        if polarity == "low":
            alone = pulse.check_job(text, pulse.chain_params(corner, polarity, 2))
            assert alone["stage"] == 2 and pulse.check_agrees(width["low"], alone["width_ns"])
    # two stages of tpHL - tpLH, about 137 ps at tt: a wrong edge or sense misses by far more
    assert 1.5 * 0.137 < 0.8 - width["low"] < 2.5 * 0.137
    assert width["high"] > 0.8


def test_a_run_that_ends_before_the_chain_is_back_at_rest_fails(maj3_4, tt):
    view, subckt = maj3_4
    corner, th = tt
    arc, state = c_to_x(view)
    text = pulse.chain_deck_text(view, subckt, corner, arc, state, th, POINT, "low", 0.8, stages=2)
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    short = text.replace(tran, " ".join(tran.split()[:2] + ["0.5n", "0"] + tran.split()[4:]))
    with pytest.raises(PulseError, match="the run ends before n0 is back at rest"):
        pulse.chain_job(short, pulse.chain_params(corner, "low", 2))


def test_the_second_simulation_fails_where_its_pulse_is_dead(maj3_4, tt):
    view, subckt = maj3_4
    corner, th = tt
    arc, state = c_to_x(view)
    # 0.1 ns of low-going pulse loses about 0.137 ns a stage: nothing reaches stage 2
    text = pulse.chain_deck_text(view, subckt, corner, arc, state, th, POINT, "low", 0.1, stages=2)
    assert pulse.chain_job(text, pulse.chain_params(corner, "low", 2))["death"] == 1
    with pytest.raises(ngspice.NgspiceError, match="width_2"):
        pulse.check_job(text, pulse.chain_params(corner, "low", 2))


# the report

def node(width_ns):
    return {"lead_ns": None if width_ns is None else 0.3, "trail_ns": None if width_ns is None else 0.3 + width_ns,
            "peak_share": 1.0 if width_ns is not None else 0.31, "width_ns": width_ns}


# simulated widths: uneven steps whose mean over stages 1-5 is -130 ps and +135 ps
NARROWING = [1.61, 1.47, 1.34, 1.2, 1.07, 0.96] + [0.96 - 0.13 * k for k in range(1, 8)] + [None] * 8
WIDENING = [1.61, 1.75, 1.88, 2.02, 2.15, 2.285] + [2.285 + 0.135 * k for k in range(1, 16)]
DIES_EARLY = [1.61, 1.4, 1.2, None] + [None] * 17


def corner_record(name, narrowing):
    setup = {"corner": name, "point": POINT, "tp_lh_ns": 0.12, "tp_hl_ns": 0.26, "difference_ns": 0.14,
             "polarity": "low", "width_ns": delay_line.width_for_death(0.12, 0.26)}
    dead = next((k for k, w in enumerate(narrowing) if w is None), None)
    results = {f"pulse/{name}/narrowing": {"pulses": [node(w) for w in narrowing], "death": dead},
               f"pulse/{name}/widening": {"pulses": [node(w) for w in WIDENING], "death": None},
               f"pulse/{name}/check": {"stage": 2, "width_ns": narrowing[2] + 0.0004}}
    return pulse.assemble(setup, results)


def study():
    """A study as kerrow/studies/pulse.py's main writes it, of two corners."""
    chain = {"cell": "maj3_4", "related_pin": "C", "pin": "X", "when": "!A&B"}
    return {"run": "a test run", "pick_corner": pulse.PICK_CORNER, "stages": pulse.STAGES,
            "death_stage": pulse.DEATH_STAGE, "chain": chain,
            "candidates": [{**chain, "point": POINT, "difference_ns": 0.14}],
            "corners": [corner_record("tt_025C_1v80", NARROWING), corner_record("ss_100C_1v60", DIES_EARLY)],
            "cpu_s": 1.0, "wall_s": 1.0}


def test_early_step_is_the_mean_step_over_the_first_five_stages():
    assert report.early_step_ns([node(w) for w in NARROWING]) == pytest.approx((0.96 - 1.61) / 5, abs=1e-12)
    assert report.early_step_ns([node(w) for w in WIDENING]) == pytest.approx((2.285 - 1.61) / 5, abs=1e-12)
    assert report.early_step_ns([node(w) for w in DIES_EARLY]) is None
    # a chain shorter than five stages takes the mean over all of them
    assert report.early_step_ns([node(w) for w in NARROWING[:3]]) == pytest.approx((1.34 - 1.61) / 2, abs=1e-12)
    assert report.early_step_ns([node(1.61)]) is None


def test_the_report_gives_each_corners_deaths_and_steps(tmp_path):
    path, out = tmp_path / "pulse.json", tmp_path / "reports" / "pulse.md"
    path.write_text(json.dumps(study(), indent=1))
    report.write(path, out)
    text = out.read_text()
    assert "| tt_025C_1v80 | 11.50 | 12 | 13 | -130.0 | none | none | +135.0 |" in text
    assert "| ss_100C_1v60 | 11.50 | 12 | 3 | - | none | none | +135.0 |" in text
    assert "| tt_025C_1v80 | 2 | 1340.000 | 1340.400 | -0.400 | yes |" in text
    assert "Run: a test run." in text


def garbled(change):
    found = study()
    change(found)
    return json.dumps(found)


@pytest.mark.parametrize("text", [None, "{\"run\": ", garbled(lambda s: s.pop("corners")),
                                  garbled(lambda s: s["corners"][1]["narrowing"]["pulses"].pop())],
                         ids=["missing", "not JSON", "no corners", "a node short"])
def test_a_missing_or_garbled_study_fails_naming_it(tmp_path, text):
    path = tmp_path / "pulse.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PulseReportError, match=re.escape(f"{path}: ")):
        report.read_study(path)


# the package's imports

def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def kerrow_imports(path, modules):
    """The modules of kerrow that a file imports, at any depth. A name taken from a package is the
    submodule of that name where there is one, else the package itself."""
    found = set()
    for item in ast.walk(ast.parse(path.read_text())):
        if isinstance(item, ast.Import):
            found |= {alias.name for alias in item.names}
        elif isinstance(item, ast.ImportFrom) and item.level == 0 and item.module:
            for alias in item.names:
                submodule = f"{item.module}.{alias.name}"
                found.add(submodule if submodule in modules else item.module)
    return found & modules


def test_no_module_of_kerrow_imports_in_a_circle():
    paths = {module_name(p): p for p in sorted((ROOT / "kerrow").rglob("*.py"))}
    graph = networkx.DiGraph()
    graph.add_nodes_from(paths)
    for name, path in paths.items():
        graph.add_edges_from((name, target) for target in kerrow_imports(path, set(paths)))
    circles = [" -> ".join(c + c[:1]) for c in networkx.simple_cycles(graph)]
    assert not circles, "imports in a circle: " + "; ".join(circles)
