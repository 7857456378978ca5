import json
import math
import re

import numpy as np
import pytest

from kerrow import corners
from kerrow.characterise import delay
from kerrow.characterise.library import header_thresholds
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty.header import read_header
from kerrow.report import supply as report
from kerrow.report.supply import SupplyReportError
from kerrow.studies import reference, supply, unified_delay
from kerrow.studies.devices import KIND_OF_EDGE, KINDS, TEMPERATURES_C
from kerrow.studies.reference import FIT_SUPPLIES_V, PLAYBACK_SUPPLIES_V, ReferenceError, settle
from kerrow.studies.unified_delay import FitError, eq1_delay

VTH_V, S_V = 0.6, 0.039
K_PS_PER_V, ESAT_L_V = 25.0, 0.9


# Eq. 1

def test_eq1_at_one_point_by_hand():
    # VDD 1.2 V, Vth 0.45 V: Esat L 0.9 V and 2 S 0.07 V, so a swap of the two is far off
    by_hand = 20 * 1.2 * (1 + math.log(1 + math.exp(0.75 / 0.9))) / math.log(1 + math.exp(0.75 / 0.07)) ** 2
    swapped = 20 * 1.2 * (1 + math.log(1 + math.exp(0.75 / 0.07))) / math.log(1 + math.exp(0.75 / 0.9)) ** 2
    assert eq1_delay(1.2, 20.0, 0.9, 0.45, 0.035) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand != pytest.approx(swapped, rel=0.1)


def test_softplus_holds_far_past_where_exp_overflows():
    assert unified_delay.softplus(2.5) == pytest.approx(math.log(1 + math.exp(2.5)), rel=1e-12)
    assert unified_delay.softplus(-2.5) == pytest.approx(math.log(1 + math.exp(-2.5)), rel=1e-12)
    assert unified_delay.softplus(800.0) == 800.0


@pytest.mark.parametrize("supplies_v", [(1.8, 1.4, 1.0), (1.0, 1.4, 1.8)])
def test_fit_recovers_k_and_esat_l_in_either_order(supplies_v):
    delays_ps = [eq1_delay(v, K_PS_PER_V, ESAT_L_V, VTH_V, S_V) for v in supplies_v]
    found = unified_delay.fit(supplies_v, delays_ps, VTH_V, S_V)
    assert found.k == pytest.approx(K_PS_PER_V, rel=1e-4)
    assert found.esat_l == pytest.approx(ESAT_L_V, rel=1e-4)
    assert (found.vth, found.s) == (VTH_V, S_V)
    assert max(abs(r) for r in found.residuals) < 1e-6 and "esat_l" in found.report


@pytest.mark.parametrize("supplies_v, delays_ps, reason", [
    ((1.8, 1.4), (30.0, 60.0), "2 points"),
    ((1.8, 1.4, 1.0), (30.0, float("nan"), 300.0), "not a number"),
    ((1.8, 1.4, 1.0), (30.0, -60.0, 300.0), "not positive"),
    ((1.8, 1.4, 1.0), (30.0, 60.0), "3 supplies against 2 delays")])
def test_fit_refuses_points_eq1_cannot_take(supplies_v, delays_ps, reason):
    with pytest.raises(FitError, match=reason):
        unified_delay.fit(supplies_v, delays_ps, VTH_V, S_V)


def test_stage_sum_and_relative_error():
    fits = [unified_delay.Fit(25.0, 0.9, 0.6, 0.039, (), ""), unified_delay.Fit(40.0, 3.0, 0.77, 0.036, (), "")]
    assert unified_delay.stage_sum(fits, 1.2) == pytest.approx(
        eq1_delay(1.2, 25.0, 0.9, 0.6, 0.039) + eq1_delay(1.2, 40.0, 3.0, 0.77, 0.036))
    assert unified_delay.relative_error(110.0, 100.0) == pytest.approx(0.1)
    with pytest.raises(FitError):
        unified_delay.relative_error(110.0, 0.0)


@pytest.mark.parametrize("errors, expected", [
    ({"a": -0.3, "b": 0.2}, ("a", -0.3)), ({"a": 0.3, "b": -0.2}, ("a", 0.3)),
    ({"a": 0.2, "b": -0.3}, ("b", -0.3)), ({"a": -0.2, "b": 0.3}, ("b", 0.3)),
    ({"b": -0.25, "a": 0.25}, ("a", 0.25))])
def test_worst_keeps_the_sign_of_the_largest_magnitude(errors, expected):
    assert unified_delay.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(FitError):
        unified_delay.worst({})


# the reference point's fixed point

def moving(shares):
    """A pass that moves x by the next share of itself, then leaves it where it is."""
    left = list(shares)
    return lambda x: (x * (1 + left.pop(0)) if left else x, "payload")


def test_a_contraction_settles():
    x, payload, passes = settle(lambda s: (0.02 + 0.5 * s, s), 0.2, "contraction")
    assert x == pytest.approx(0.04, rel=0.02) and payload == x and passes < reference.MAX_PASSES


@pytest.mark.parametrize("passes, what", [(lambda s: (2 * s, None), "doubling"),
                                          (lambda s: (1 / s, None), "reciprocal")])
def test_a_pass_that_never_settles_fails_at_its_count(passes, what):
    with pytest.raises(ReferenceError, match=f"{what}: the slew did not settle in 12 passes"):
        settle(passes, 10.0, what)


@pytest.mark.parametrize("share, settled_at, passes_used", [(0.0099, 1.0, 1), (0.0101, 1.0101, 2)])
def test_settle_just_inside_and_just_past_its_share(share, settled_at, passes_used):
    x, _, n = settle(moving([share]), 1.0, "one step")
    assert (x, n) == (pytest.approx(settled_at), passes_used)


def test_settle_at_its_last_pass_and_one_pass_short():
    x, _, n = settle(moving([0.5] * 4), 1.0, "last pass", count=5)
    assert (x, n) == (pytest.approx(1.5 ** 4), 5)
    with pytest.raises(ReferenceError, match="one short: the slew did not settle in 5 passes"):
        settle(moving([0.5] * 5), 1.0, "one short", count=5)


def test_a_pass_that_gives_no_slew_fails():
    with pytest.raises(ReferenceError, match="negative: a pass gave"):
        settle(lambda s: (-s, None), 1.0, "negative")


# crossings and stage nodes

TIME_S = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9


@pytest.mark.parametrize("volts, edge, crossing_ns", [
    ([0.0, 0.4, 1.2, 1.8, 1.8], "rise", 1.0 + 0.5 / 0.8),
    ([1.8, 1.2, 0.4, 0.0, 0.0], "fall", 1.0 + 0.3 / 0.8),
    ([0.0, 1.2, 0.2, 1.6, 1.8], "rise", 0.75),
    ([1.8, 0.0, 1.8, 0.5, 0.0], "fall", 0.5)])
def test_crossing_is_the_first_one_interpolated(volts, edge, crossing_ns):
    assert reference.crossing_ns(TIME_S, np.array(volts), 0.9, edge) == pytest.approx(crossing_ns, rel=1e-12)


@pytest.mark.parametrize("volts, edge", [([0.0, 0.4, 0.8, 0.85, 0.89], "rise"), ([1.0, 1.2, 1.5, 1.8, 1.8], "rise"),
                                         ([0.0, 0.4, 1.2, 1.8, 1.8], "fall")])
def test_a_waveform_that_does_not_cross_fails(volts, edge):
    with pytest.raises(ReferenceError, match=f"no {edge} crossing"):
        reference.crossing_ns(TIME_S, np.array(volts), 0.9, edge)


def test_input_edge_follows_the_sense():
    assert [reference.input_edge("negative_unate", e) for e in ("rise", "fall")] == ["fall", "rise"]
    assert [reference.input_edge("positive_unate", e) for e in ("rise", "fall")] == ["rise", "fall"]
    with pytest.raises(ReferenceError):
        reference.input_edge("non_unate", "rise")


def test_study_corners_are_named_as_liberty_names_them():
    assert reference.study_corner(1.0, -55.0).name == "tt_n55C_1v00"
    assert reference.study_corner(1.8, 125.0).name == "tt_125C_1v80"
    assert reference.study_corner(0.9, 25.0).vdd == 0.9 and reference.study_corner(0.9, 25.0).header == "tt_025C_1v80"


def test_a_study_corner_at_25_c_has_three_digits():
    assert reference.study_corner(1.8, 25.0).name == "tt_025C_1v80"


class MeasuredFirstStage(reference.StageDeck):
    """A stage deck that also measures its first stage with ngspice's meas, while the run's vectors
    are still in the plot."""

    def measure(self, in_edge, out_edge, t, load_pf):
        found = super().measure(in_edge, out_edge, t, load_pf)
        first = found["stages"][0]
        in_v = (self.th.input_rise if in_edge == "rise" else self.th.input_fall) * self.vdd
        out_v = (self.th.output_rise if first["edge"] == "rise" else self.th.output_fall) * self.vdd
        found["first_stage_ns"] = 1e9 * self.session.measure(
            f"meas tran first_stage trig v({self.related}) val={in_v:.6g} {in_edge}=1 "
            f"targ v(xdut.{first['node']}) val={out_v:.6g} {first['edge']}=1")
        return found


def test_buf_8_stages_sum_to_its_delay_and_the_first_matches_meas(session, tmp_path):
    view = discover("buf_8", out_dir=tmp_path)
    subckt = read_subckt(view["file"], view["cell"])
    nodes = reference.internal_nodes(view, subckt)
    assert nodes == ["a_27_47#"]
    th = delay.Thresholds.from_header(header_thresholds(read_header(
        corners.header_liberty(corners.corner("tt_025C_1v80")))))
    corner = reference.study_corner(1.8, 25.0)
    arc = view["arcs"][0]
    deck = MeasuredFirstStage(delay.arc_deck_text(view, subckt.text, corner, arc, arc["states"][0], th),
                              corner, arc, th, nodes)
    try:
        found = deck.edge("rise", "rise", 0.05, th.ramp_ns(0.05), 0.01, None)
    finally:
        deck.close()
    assert [(s["node"], s["edge"], s["kind"]) for s in found["stages"]] == [
        ("a_27_47#", "fall", "nfet_01v8"), ("X", "rise", "pfet_01v8_hvt")]
    assert sum(s["delay_ns"] for s in found["stages"]) == pytest.approx(found["cell_rise"], abs=1e-6)
    assert found["stages"][0]["delay_ns"] == pytest.approx(found["first_stage_ns"], abs=0.5e-3)
    assert 0.2 < found["stages"][0]["delay_ns"] / found["cell_rise"] < 0.8


# the state each arc is run at

INDEX_1 = [0.01, 0.1]     # input slew, ns
INDEX_2 = [0.001, 0.02]   # load, pF
PLAIN_TRANSITIONS = {"rise_transition": [[0.021, 0.083], [0.047, 0.112]],
                     "fall_transition": [[0.013, 0.052], [0.036, 0.071]]}


def group(when, cell_rise, cell_fall, related_pin="A"):
    return {"related_pin": related_pin, "timing_sense": "negative_unate", "when": when, "index_1": INDEX_1,
            "index_2": INDEX_2, "cell_rise": cell_rise, "cell_fall": cell_fall, **PLAIN_TRANSITIONS}


def nand(groups, capacitance_pf=0.002):
    return {"name": "sky130_fd_sc_hd__nand2_1",
            "pins": [{"name": "A", "direction": "input", "capacitance": capacitance_pf},
                     {"name": "B", "direction": "input", "capacitance": 0.0021},
                     {"name": "Y", "direction": "output", "timing": groups}]}


ARC = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate"}
SLOW = [[0.033, 0.097], [0.058, 0.129]]
FAST = [[0.027, 0.088], [0.049, 0.116]]


@pytest.mark.parametrize("rise_slow", ["B", "!B"])
@pytest.mark.parametrize("reverse", [False, True])
def test_tt_state_is_the_slower_state_of_each_edge(rise_slow, reverse):
    other = "!B" if rise_slow == "B" else "B"
    groups = [group(None, SLOW, SLOW), group(rise_slow, SLOW, FAST), group(other, FAST, SLOW)]
    cell = nand(groups[::-1] if reverse else groups)
    assert reference.tt_state(cell, ARC, "rise") == rise_slow
    assert reference.tt_state(cell, ARC, "fall") == other


@pytest.mark.parametrize("capacitance_pf, state", [(0.002, "!B"), (0.0005, "B")])
def test_tt_state_is_taken_at_four_pin_loads(capacitance_pf, state):
    # B is the slower below 7.3 fF, !B above: four 2 fF pins give 8 fF, four 0.5 fF ones 2 fF
    b, not_b = [[0.030, 0.090], [0.050, 0.110]], [[0.026, 0.098], [0.046, 0.118]]
    cell = nand([group(None, SLOW, SLOW), group("B", b, FAST), group("!B", not_b, FAST)], capacitance_pf)
    assert reference.tt_state(cell, ARC, "rise") == state


def test_tt_state_of_an_arc_of_one_state_is_none():
    cell = nand([group(None, SLOW, FAST), group("A", FAST, SLOW, related_pin="B")])
    assert reference.tt_state(cell, ARC, "rise") is None


def test_tt_state_without_a_group_without_when_fails():
    with pytest.raises(ReferenceError, match="no group without `when`"):
        reference.tt_state(nand([group("B", SLOW, FAST), group("!B", FAST, SLOW)]), ARC, "rise")
    with pytest.raises(ReferenceError, match="no capacitance of pin A"):
        reference.tt_state(nand([group(None, SLOW, SLOW), group("B", SLOW, FAST)], None), ARC, "rise")


def test_tt_cells_reads_the_written_tt_cells(tmp_path):
    path = tmp_path / "cells.tt_025C_1v80.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "cells": [nand([])]}))
    assert list(supply.tt_cells(tmp_path)) == ["sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("text", [None, "{\"cells\": [", "{\"corner\": \"tt_025C_1v80\"}", "[]",
                                  "{\"cells\": [{\"pins\": []}]}"])
def test_a_missing_or_garbled_tt_cells_file_fails_naming_it(tmp_path, text):
    path = tmp_path / "cells.tt_025C_1v80.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(supply.StudyError, match=re.escape(str(path))):
        supply.tt_cells(tmp_path)


def test_a_sample_that_is_neither_ci_nor_all_fails():
    with pytest.raises(supply.StudyError, match="'every'"):
        supply.chosen_arcs({}, "every")


# fits of one arc

DEVICES = {"nfet_01v8": {"25": {"vth_v": VTH_V, "s_v": S_V}}, "pfet_01v8_hvt": {"25": {"vth_v": 0.77, "s_v": 0.036}}}


def points(k_ps_per_v, esat_l_v, node_at=lambda vdd: "Y"):
    found = []
    for vdd in sorted(FIT_SUPPLIES_V + PLAYBACK_SUPPLIES_V, reverse=True):
        delay_ns = 1e-3 * eq1_delay(vdd, k_ps_per_v, esat_l_v, VTH_V, S_V)
        found.append({"vdd": vdd, "edge": "fall", "delay_ns": delay_ns,
                      "stages": [{"node": node_at(vdd), "edge": "fall", "kind": "nfet_01v8", "delay_ns": delay_ns}]})
    return found


def test_fitted_arc_recovers_its_stage_and_plays_back_exactly():
    found = supply.fitted_arc(points(K_PS_PER_V, ESAT_L_V), DEVICES, 25.0)
    (stage,) = found["stages"]
    assert stage["k_ps_per_v"] == pytest.approx(K_PS_PER_V, rel=1e-4)
    assert stage["esat_l_v"] == pytest.approx(ESAT_L_V, rel=1e-4)
    assert (stage["node"], stage["kind"], stage["vth_v"], stage["s_v"]) == ("Y", "nfet_01v8", VTH_V, S_V)
    assert [p["vdd"] for p in found["playback"]] == list(PLAYBACK_SUPPLIES_V)
    assert max(abs(p["error"]) for p in found["playback"]) < 1e-5
    assert max(abs(r) for r in found["arc_residuals"]) < 1e-5


def test_stages_that_differ_between_supplies_give_no_fit():
    found = supply.fitted_arc(points(K_PS_PER_V, ESAT_L_V, lambda vdd: "a_27_47#" if vdd == 1.0 else "Y"),
                              DEVICES, 25.0)
    assert set(found) == {"failed"} and "differ between 1.80 V and 1.00 V" in found["failed"]


def test_a_stage_with_a_negative_delay_gives_no_fit():
    known = points(K_PS_PER_V, ESAT_L_V)
    known[2]["stages"][0]["delay_ns"] = -0.01
    found = supply.fitted_arc(known, DEVICES, 25.0)
    assert set(found) == {"failed"} and "not positive" in found["failed"]


# the report

def device_file():
    figures = {"vth_v": 0.598, "vth_ngspice_v": 0.766, "swing_mv_per_decade": 89.6, "s_v": 0.0389,
               "threshold_current_a": 4.33e-7, "drain_v": 1.8}
    return {"run": "test run", "sizes": {"nfet_01v8": [0.65, 0.15], "pfet_01v8_hvt": [1.0, 0.15]},
            "devices": {kind: {f"{t:g}": dict(figures) for t in TEMPERATURES_C} for kind in KINDS}}


def record(edge, esat_l_v, errors):
    supplies = sorted(FIT_SUPPLIES_V + PLAYBACK_SUPPLIES_V, reverse=True)
    known = [{"vdd": v, "edge": edge, "slew_ns": 0.02, "delay_ns": 0.054 / v, "load_pf": 0.008,
              "stages": [{"node": "Y", "edge": edge, "kind": KIND_OF_EDGE[edge], "delay_ns": 0.054 / v}]}
             for v in supplies]
    stage = {"node": "Y", "kind": KIND_OF_EDGE[edge], "k_ps_per_v": 20.0, "esat_l_v": esat_l_v, "vth_v": 0.6,
             "s_v": 0.039, "delays_ps": [30.0, 38.6, 54.0], "residuals": [0.001, -0.002, 0.003]}
    return {"cell": "inv_1", "arc": "inv_1 A->Y (negative_unate)", "related_pin": "A", "pin": "Y",
            "timing_sense": "negative_unate", "when": None, "edge": edge, "temp_c": 25.0, "points": known,
            "stages": [stage], "arc_residuals": [0.001, -0.002, 0.003],
            "playback": [{"vdd": v, "predicted_ps": 1.0, "direct_ps": 1.0, "error": e}
                         for v, e in zip(PLAYBACK_SUPPLIES_V, errors)]}


def study():
    failed = {**record("fall", 1.0, ()), "temp_c": -55.0, "failed": "the fit of stage Y (nfet_01v8) does not converge"}
    for name in ("stages", "arc_residuals", "playback"):
        del failed[name]
    return {"run": "test run", "sample": "ci",
            "records": [record("rise", 150.0, (0.02, -0.04, 0.3)), record("fall", 99.0, (0.01, 0.03, -0.12)), failed]}


def write_inputs(folder, devices_text=None, study_text=None):
    device_path, study_path = folder / "devices.json", folder / "supply.ci.json"
    device_path.write_text(devices_text if devices_text is not None else json.dumps(device_file()))
    study_path.write_text(study_text if study_text is not None else json.dumps(study()))
    return device_path, study_path


def test_report_holds_devices_fits_and_a_histogram_a_class(tmp_path):
    device_path, study_path = write_inputs(tmp_path)
    out = tmp_path / "reports" / "supply.md"
    report.write(device_path, study_path, out)
    text = out.read_text()
    assert "| sky130_fd_pr__nfet_01v8 | 0.65 x 0.15 | -55 | 0.598 | 0.766 | 89.6 | 38.9 | 0.2715 |" in text
    assert "| sky130_fd_pr__pfet_01v8_hvt | 1 x 0.15 | 125 |" in text
    assert "every figure at -55 C extrapolates" in text
    assert "| Y | pfet_01v8_hvt | 20.0 | > 100 |" in text and "| Y | nfet_01v8 | 20.0 | 99.000 |" in text
    assert "Of 2 stage fits, 1 run Esat L beyond 100 V" in text
    assert "playback error (%), cell_rise arcs" in text and "playback error (%), cell_fall arcs" in text
    assert "- inv_1 A->Y (negative_unate) fall at -55 C: the fit of stage Y (nfet_01v8) does not converge" in text
    assert "| rise | 0.90 | all | 1 | +30.0 | +30.0 | inv_1 A->Y (negative_unate), 25 C |" in text
    assert "Run: test run; sample `ci`." in text and "Device figures:" not in text


def test_esat_l_prints_unbounded_just_past_100_v():
    assert report.esat_text(100.0) == "100.000"
    assert report.esat_text(100.001) == "> 100"
    assert report.esat_text(0.85) == "0.850"


@pytest.mark.parametrize("errors", [[-0.3, 0.2], [0.2, -0.3]])
def test_the_largest_error_keeps_its_sign_in_either_order(errors):
    assert report.largest(errors) == -0.3


def test_missing_report_inputs_fail_naming_the_file(tmp_path):
    device_path, study_path = tmp_path / "devices.json", tmp_path / "supply.ci.json"
    with pytest.raises(SupplyReportError, match=re.escape(f"{device_path}: no device file")):
        report.read_devices(device_path)
    with pytest.raises(SupplyReportError, match=re.escape(f"{study_path}: no reference-point file")):
        report.read_study(study_path)


def without(mapping, *path):
    """A copy of a JSON object with the entry at path removed."""
    found = json.loads(json.dumps(mapping))
    inner = found
    for key in path[:-1]:
        inner = inner[key]
    del inner[path[-1]]
    return json.dumps(found)


@pytest.mark.parametrize("text", ["{\"run\": ", "", without(device_file(), "devices", "pfet_01v8_hvt", "125"),
                                  without(device_file(), "devices", "nfet_01v8", "-55", "s_v"),
                                  without(device_file(), "sizes", "nfet_01v8"), without(device_file(), "run"),
                                  "[]"],
                         ids=["cut short", "empty", "no pfet at 125 C", "no s_v", "no nfet size", "no run", "a list"])
def test_a_garbled_or_short_device_file_fails_naming_it(tmp_path, text):
    device_path, _ = write_inputs(tmp_path, devices_text=text)
    with pytest.raises(SupplyReportError, match=re.escape(str(device_path))):
        report.read_devices(device_path)


@pytest.mark.parametrize("text", ["{\"records\": [", without(study(), "records", 0, "playback"),
                                  without(study(), "records", 1, "points"), without(study(), "sample"),
                                  json.dumps({**study(), "records": []})],
                         ids=["cut short", "neither fit nor reason", "no points", "no sample", "no record"])
def test_a_garbled_or_short_study_file_fails_naming_it(tmp_path, text):
    _, study_path = write_inputs(tmp_path, study_text=text)
    with pytest.raises(SupplyReportError, match=re.escape(str(study_path))):
        report.read_study(study_path)


def garbled_study(change):
    found = study()
    change(found)
    return json.dumps(found)


@pytest.mark.parametrize("text", [
    garbled_study(lambda s: s["records"][0]["points"].pop()),
    garbled_study(lambda s: s["records"][0]["playback"][0].pop("error")),
    garbled_study(lambda s: s.update(records=5)), garbled_study(lambda s: s.update(records=[5]))],
    ids=["no 0.90 V point", "playback without error", "records a number", "a record a number"])
def test_a_study_garbled_inside_its_records_fails_naming_it(tmp_path, text):
    device_path, study_path = write_inputs(tmp_path, study_text=text)
    with pytest.raises(SupplyReportError, match=re.escape(str(study_path))):
        report.write(device_path, study_path, tmp_path / "supply.md")


def test_a_device_size_that_is_not_a_pair_fails_naming_the_file(tmp_path):
    garbled = device_file()
    garbled["sizes"]["nfet_01v8"] = [0.65]
    device_path, study_path = write_inputs(tmp_path, devices_text=json.dumps(garbled))
    with pytest.raises(SupplyReportError, match=re.escape(str(device_path))):
        report.write(device_path, study_path, tmp_path / "supply.md")
