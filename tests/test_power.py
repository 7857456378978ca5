import io
import math
import re
from itertools import product
from pathlib import Path

import pytest

from kerrow import corners, jobs, kit, ngspice, tools
from kerrow.characterise import delay, grid, leakage, power
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt

TT = corners.corner("tt_025C_1v80")
HEADER = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
          "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
          "slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_fall": 20,
          "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1.0}
UNITS = {"units": {"leakage_power_unit": "1nW"}}
SLEW_NS = 0.1224745


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("discovery")
    return {cell: discover(cell, out_dir=folder) for cell in ("inv_1", "nand2_1")}


def subckt(view):
    return read_subckt(view["file"], view["cell"]).text


def batch_ngspice(lines, folder, names):
    """A deck written out in full, run by ngspice -b; returns the values of its .meas lines `names`."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "batch.sp").write_text("\n".join(lines) + "\n")
    out = tools.run(["ngspice", "-b", "batch.sp"], cwd=folder, capture_output=True, text=True, wait_s=120,
                    env={"HOME": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = {m[0]: float(m[1]) for m in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", out.stdout, re.M)}
    return {name: found[name] for name in names if name in found}, out.stdout


def table_view(inputs, function, arcs=()):
    truth = [int(function(*levels)) for levels in product((0, 1), repeat=len(inputs))]
    return {"cell": "sky130_fd_sc_hd__test_1", "inputs": list(inputs), "outputs": ["Y"], "truth": {"Y": truth},
            "pg_pins": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
            "arcs": list(arcs)}


# leakage: units, states and means

def test_leakage_unit_in_watts():
    assert leakage.unit_w("1nW") == 1e-9 and leakage.unit_w("100pW") == pytest.approx(1e-10)
    for unit in ("1000nW", "1W", "1nJ", "nW", "1 nW", "1kW", None):
        with pytest.raises(leakage.LeakageError, match="leakage_power_unit"):
            leakage.unit_w(unit)


@pytest.mark.parametrize("inputs", [["A1", "A2", "B1"], ["B1", "A2", "A1"]])
def test_leakage_when_follows_the_view_in_either_input_order(inputs):
    view = table_view(inputs, lambda *levels: 0)
    whens = [leakage.when(inputs, v) for v in leakage.vectors(view)]
    assert len(set(whens)) == 8 and whens[0] == "&".join("!" + p for p in inputs)
    first_high = leakage.vectors(view)[4]
    assert whens[4] == f"{inputs[0]}&!{inputs[1]}&!{inputs[2]}" and first_high == (1, 0, 0)
    named = leakage.state_when(view, {"A1": 1, "A2": 0, "B1": 1})
    assert set(named.split("&")) == {"A1", "!A2", "B1"} and named in whens
    with pytest.raises(leakage.LeakageError):
        leakage.state_when(view, {"A1": 1, "A2": 0})


def leakage_results(view, values, unit="1nW"):
    states = [leakage.when(view["inputs"], v) for v in leakage.vectors(view)]
    return {leakage.job_name(view, TT): {"leakage_power": dict(zip(states, values)), "leakage_power_unit": unit}}


def test_cell_leakage_is_the_mean_of_unequal_states():
    view = table_view(["A", "B"], lambda a, b: not (a and b))
    groups, mean = leakage.groups(view, leakage_results(view, [0.0001, 0.0004, 0.0002, 0.0057]), TT)
    assert [g["when"] for g in groups] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert mean == pytest.approx(0.0064 / 4)
    watts = leakage.state_watts(view, leakage_results(view, [0.0001, 0.0004, 0.0002, 0.0057], "10pW"), TT)
    assert watts["A&B"] == pytest.approx(0.0057e-11)


GARBLED_LEAKAGE = {
    "job failed": lambda r, name: r.pop(name),
    "a state missing": lambda r, name: r[name]["leakage_power"].pop("A&B"),
    "a state too many": lambda r, name: r[name]["leakage_power"].__setitem__("A&B&C", 0.001),
    "NaN": lambda r, name: r[name]["leakage_power"].__setitem__("!A&B", math.nan),
    "zero": lambda r, name: r[name]["leakage_power"].__setitem__("!A&B", 0.0),
    "negative": lambda r, name: r[name]["leakage_power"].__setitem__("!A&B", -0.0001),
    "text": lambda r, name: r[name]["leakage_power"].__setitem__("!A&B", "0.0004"),
    "no states": lambda r, name: r[name].pop("leakage_power"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_LEAKAGE))
def test_missing_or_garbled_leakage_fails(case):
    view = table_view(["A", "B"], lambda a, b: not (a and b))
    results = leakage_results(view, [0.0001, 0.0004, 0.0002, 0.0057])
    GARBLED_LEAKAGE[case](results, leakage.job_name(view, TT))
    with pytest.raises(leakage.LeakageError):
        leakage.groups(view, results, TT)
    with pytest.raises(leakage.LeakageError):
        leakage.state_watts(view, results, TT)


def test_garbled_unit_in_a_result_fails():
    view = table_view(["A"], lambda a: not a)
    with pytest.raises(leakage.LeakageError, match="leakage_power_unit"):
        leakage.state_watts(view, leakage_results(view, [0.0002, 0.0027], "1nJ"), TT)


def test_a_vector_that_fails_gives_the_cell_no_leakage(views, tmp_path):
    """A vector whose solve prints an error (here: its source is not in the deck) fails the job; the
    pool reports it and groups() then refuses the cell."""
    view = views["inv_1"]
    job = leakage.jobs(view, subckt(view), TT, UNITS)[0]
    broken = jobs.Job(job.name, job.deck, job.runner, {**job.params, "inputs": ["Q"]})
    with pytest.raises(ngspice.NgspiceError, match="when !Q"):
        leakage.leakage_job(broken.deck, dict(broken.params))
    results, failures = jobs.run([broken], workers=1, run_root=tmp_path / "run", stream=io.StringIO())
    assert not results and "when !Q" in failures[job.name]
    with pytest.raises(leakage.LeakageError, match="no result"):
        leakage.groups(view, results, TT)


def test_inv_1_leakage_against_a_long_transient(views, tmp_path):
    """The operating point with A high against a second simulation: A ramps up at 1 ns and the supply
    current of the rail and the nwell is averaged over 90 to 100 us. The tolerances are tightened so
    that the pA read from a transient is not numerical charge (at the defaults the average at 1 us was
    off by a factor of six); the currents still creep by 2.5% between 1 and 100 us. In this state the
    nwell carries nearly all of it, so a figure from the rail alone would miss by far more than 1%."""
    view = views["inv_1"]
    job = leakage.jobs(view, subckt(view), TT, UNITS)[0]
    ours_nw = leakage.leakage_job(job.deck, dict(job.params))["leakage_power"]["A"]
    lines = ["* inv_1 leakage written out in full", *kit.model_cards("tt"), ".temp 25",
             ".option gmin=1e-18 reltol=1e-6 vntol=1e-12 abstol=1e-18", subckt(view),
             "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0",
             "VA A 0 PWL(0 0 1n 0 1.1n 1.8)", f"X1 {' '.join(view['ports'])} {view['cell']}",
             ".tran 10n 100u", ".meas tran rail avg i(VVPWR) from=90u to=100u",
             ".meas tran well avg i(VVPB) from=90u to=100u", ".end"]
    got, log = batch_ngspice(lines, tmp_path, ("rail", "well"))
    assert set(got) == {"rail", "well"}, log[-2000:]
    batch_nw = -1.8 * (got["rail"] + got["well"]) * 1e9
    assert ours_nw == pytest.approx(batch_nw, rel=0.01)
    assert -1.8 * got["rail"] * 1e9 < 0.1 * batch_nw


# output pins: energies from the arc tables

def test_state_energies_by_hand():
    tables = {"supply_charge_rise_pc": [[0.02, 0.05]], "supply_charge_fall_pc": [[0.001, -0.002]],
              "window_rise_ns": [[1.0, 3.0]], "window_fall_ns": [[2.0, 4.0]]}
    energies = power.state_energies_pj(tables, [0.001, 0.01], 2e-6, 1.8)
    # half of C vdd^2 (0.00324 and 0.0324 pJ) off each edge: the split switching-power model
    assert energies["rise_power"][0] == pytest.approx([0.036 - 0.002 - 0.00162, 0.09 - 0.006 - 0.0162])
    assert energies["fall_power"][0] == pytest.approx([0.0018 - 0.004 - 0.00162, -0.0036 - 0.008 - 0.0162])


@pytest.mark.parametrize("garble", ["ragged", "nan", "window"])
def test_garbled_arc_figures_fail(garble):
    tables = {"supply_charge_rise_pc": [[0.02, 0.05]], "supply_charge_fall_pc": [[0.001, -0.002]],
              "window_rise_ns": [[1.0, 3.0]], "window_fall_ns": [[2.0, 4.0]]}
    if garble == "ragged":
        tables["window_fall_ns"][0].pop()
    elif garble == "nan":
        tables["supply_charge_rise_pc"][0][1] = math.nan
    else:
        tables["window_rise_ns"][0][0] = 0.0
    with pytest.raises(power.PowerError):
        power.state_energies_pj(tables, [0.001, 0.01], 2e-6, 1.8)


def arc_grid(arc, figures, slews=(0.01, 0.1), loads=(0.001, 0.01)):
    """An ArcGrid whose every point of a state holds that state's figures."""
    names = [s["when"] or "-" for s in arc["states"]]
    arc_grid = grid.ArcGrid("test", names, list(slews), list(loads), rounds=0)
    points = [(s, c) for s in slews for c in loads]
    arc_grid.advance({name: {p: dict(figures[name]) for p in points} for name in names})
    return arc_grid


def figures(q_rise, q_fall, w_rise, w_fall):
    return {"supply_charge_rise_pc": q_rise, "supply_charge_fall_pc": q_fall, "window_rise_ns": w_rise,
            "window_fall_ns": w_fall, **{name: 0.1 for name in grid.TIMING}}


def leakage_by_vector(view):
    # a distinct (and far too large) leakage a vector, so that the energies show which two were taken
    return {leakage.when(view["inputs"], v): (k + 1) * 1e-6 for k, v in enumerate(leakage.vectors(view))}


@pytest.mark.parametrize("order", [1, -1])
def test_output_energy_is_the_states_mean_with_their_own_leakage(order):
    """Two states of unequal energy, in either order: each entry is their mean, each state less its
    own leakage over its own windows."""
    states = [{"when": "!A&B", "side": {"A": 0, "B": 1}}, {"when": "A&!B", "side": {"A": 1, "B": 0}}][::order]
    arc = {"pin": "Y", "related_pin": "C", "timing_sense": "negative_unate", "states": states}
    view = table_view(["A", "B", "C"], lambda a, b, c: not ((a ^ b) and c), [arc])
    found = {"!A&B": figures(0.02, 0.001, 1.0, 2.0), "A&!B": figures(0.03, -0.002, 0.5, 1.5)}
    groups = power.internal_power(view, "Y", [(arc, arc_grid(arc, found))], leakage_by_vector(view), 1.8)
    assert len(groups) == 1 and groups[0]["related_pin"] == "C" and groups[0]["when"] is None
    # leakage: !A&B&!C and !A&B&C are vectors 2 and 3 (3 and 4 uW); A&!B&!C and A&!B&C are 4 and 5 (5, 6 uW)
    rise = ((0.036 - 3.5e-6 * 1.0e3) + (0.054 - 5.5e-6 * 0.5e3)) / 2
    fall = ((0.0018 - 3.5e-6 * 2.0e3) + (-0.0036 - 5.5e-6 * 1.5e3)) / 2
    assert groups[0]["index_2"] == [0.001, 0.01]
    for row in range(2):
        assert groups[0]["rise_power"][row] == pytest.approx([rise - 0.00162, rise - 0.0162])
        assert groups[0]["fall_power"][row] == pytest.approx([fall - 0.00162, fall - 0.0162])


def test_one_input_through_two_arcs_gets_a_group_an_arc():
    arcs = [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
             "states": [{"when": "!B", "side": {"B": 0}}]},
            {"pin": "Y", "related_pin": "A", "timing_sense": "positive_unate",
             "states": [{"when": "B", "side": {"B": 1}}]},
            {"pin": "Z", "related_pin": "B", "timing_sense": "positive_unate",
             "states": [{"when": "!A", "side": {"A": 0}}, {"when": "A", "side": {"A": 1}}]}]
    view = table_view(["A", "B"], lambda a, b: a == b, arcs)
    pairs = [(arc, arc_grid(arc, {s["when"]: figures(0.01, 0.0, 1.0, 1.0) for s in arc["states"]})) for arc in arcs]
    groups = power.internal_power(view, "Y", pairs, leakage_by_vector(view), 1.8)
    assert [(g["related_pin"], g["when"]) for g in groups] == [("A", "!B"), ("A", "B")]
    assert power.arc_when(arcs[2]) == "(!A) | (A)"
    assert power.arc_when({"states": [{"when": "", "side": {}}]}) is None
    with pytest.raises(power.PowerError, match="no arc ends on W"):
        power.internal_power(view, "W", pairs, leakage_by_vector(view), 1.8)
    with pytest.raises(power.PowerError, match="no leakage"):
        power.internal_power(view, "Y", pairs, {}, 1.8)


def test_load_charge_comes_from_the_supply_on_the_rise_only(views):
    """inv_1 at 0.12 ns and two loads: the extra charge the supply delivers on the output's rise is the
    extra load's C vdd (within 3%), its fall draws next to nothing for it, the internal energy of a
    cycle that remains moves by less than a tenth of the load's C vdd^2, and each edge's figure moves by
    half of it, up on the rise and down on the fall (the split model)."""
    view = views["inv_1"]
    th = delay.Thresholds.from_header(HEADER)
    arc = view["arcs"][0]
    deck = delay.ArcDeck(delay.arc_deck_text(view, subckt(view), TT, arc, arc["states"][0], th), TT, arc, th)
    light, heavy = (deck.point(SLEW_NS, load) for load in (0.01, 0.04))
    deck.close()
    load_pj = 0.03 * 1.8 ** 2
    assert 1.8 * (heavy["supply_charge_rise_pc"] - light["supply_charge_rise_pc"]) == pytest.approx(load_pj, rel=0.03)
    assert abs(1.8 * (heavy["supply_charge_fall_pc"] - light["supply_charge_fall_pc"])) < 0.03 * load_pj
    energies = [power.state_energies_pj({k: [[p[k]]] for k in power.SUPPLY_TABLES}, [c], 1e-12, 1.8)
                for p, c in ((light, 0.01), (heavy, 0.04))]
    moved = {edge: energies[1][f"{edge}_power"][0][0] - energies[0][f"{edge}_power"][0][0] for edge in ("rise", "fall")}
    assert abs(moved["rise"] + moved["fall"]) < 0.1 * load_pj
    assert moved["rise"] == pytest.approx(0.5 * load_pj, abs=0.1 * load_pj)
    assert moved["fall"] == pytest.approx(-0.5 * load_pj, abs=0.1 * load_pj)
    assert energies[0]["rise_power"][0][0] > 0 > energies[0]["fall_power"][0][0]


# input pins: toggles that switch no output

def test_quiet_states_of_a21oi():
    view = table_view(["A1", "A2", "B1"], lambda a1, a2, b1: (not b1) and not (a1 and a2))
    assert power.quiet_states(view, "A1") == [{"A2": 0, "B1": 0}, {"A2": 0, "B1": 1}, {"A2": 1, "B1": 1}]
    assert power.quiet_states(view, "B1") == [{"A1": 1, "A2": 1}]
    assert power.quiet_states(table_view(["A"], lambda a: not a), "A") == []
    garbled = table_view(["A1", "A2", "B1"], lambda *levels: 0)
    garbled["truth"]["Y"].pop()
    with pytest.raises(power.PowerError, match="truth table"):
        power.quiet_states(garbled, "A1")


def test_input_jobs_one_a_quiet_state(views):
    assert power.input_jobs(views["inv_1"], subckt(views["inv_1"]), TT, HEADER, [0.01, 0.1]) == []
    found = power.input_jobs(views["nand2_1"], subckt(views["nand2_1"]), TT, HEADER, [0.01, 0.1])
    assert [job.name for job in found] == ["tt_025C_1v80/nand2_1/input_power/A/!B",
                                           "tt_025C_1v80/nand2_1/input_power/B/!A"]


def test_tail_rule_just_either_side_of_its_share():
    floor = power.TAIL_FLOOR_C
    assert power.edge_over(1.0, 0.0099) and power.edge_over(1.0, -0.0099)
    assert not power.edge_over(1.0, 0.0101) and not power.edge_over(1.0, -0.0101)
    # the resting current's share of the quarter does not count against the edge, in either sign
    assert power.edge_over(1.0, 0.5099, 0.5) and not power.edge_over(1.0, 0.5101, 0.5)
    assert power.edge_over(1.0, -0.5099, -0.5) and not power.edge_over(1.0, -0.4899, -0.5)
    # a quiet toggle whose charge is at the solver's noise: the floor decides
    assert power.edge_over(1e-20, 0.99 * floor, 0.0) and not power.edge_over(1e-20, 1.01 * floor, 0.0)


def test_input_energy_against_a_second_simulation(views, tmp_path):
    """nand2_1, A toggling while B = 0 holds Y high: the runner's two energies at 0.12 ns against the same
    windows measured in a separate batch ngspice run with gear integration. The rise hands charge back
    and the fall draws it, so a swapped edge, a lost sign or a factor 2 all miss."""
    view = views["nand2_1"]
    job = power.input_jobs(view, subckt(view), TT, HEADER, [SLEW_NS])[0]
    assert job.name.endswith("/A/!B")
    ours = power.input_power_job(job.deck, dict(job.params))
    ramp = delay.Thresholds.from_header(HEADER).ramp_ns(SLEW_NS)
    start, fall = power.START_NS, power.START_NS + ours["window_rise_ns"][0]
    stop = fall + ours["window_fall_ns"][0]
    lines = ["* nand2_1 input energy written out in full", *kit.model_cards("tt"), ".temp 25", subckt(view),
             "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0", "VB B 0 0",
             f"VA A 0 PWL(0 0 {start}n 0 {start + ramp}n 1.8 {fall}n 1.8 {fall + ramp}n 0)",
             f"X1 {' '.join(view['ports'])} {view['cell']}", ".option method=gear", f".tran 1p {stop}n",
             f".meas tran rise integ i(VVPWR) from={start}n to={fall}n",
             f".meas tran fall integ i(VVPWR) from={fall}n to={stop}n", ".end"]
    got, log = batch_ngspice(lines, tmp_path, ("rise", "fall"))
    assert len(got) == 2, log[-2000:]
    for edge in ("rise", "fall"):
        batch_pj = -1.8 * got[edge] * 1e12
        assert 1.8 * ours[f"supply_charge_{edge}_pc"][0] == pytest.approx(batch_pj, rel=0.02)
    assert ours["supply_charge_rise_pc"][0] < 0 < ours["supply_charge_fall_pc"][0]


def test_a_floating_node_at_a_hot_corner_holds_the_window_open(tmp_path):
    """a21oi_1 A1 at 0.01 ns, ss_100C_1v60, A2 and B1 high so that Y stays low: once A1 has risen, the
    node between the A pfets and B1's floats and drifts for tens of nanoseconds, which a window judged
    against its own last eighth took for leakage (it closed at 1 ns). The fall's energy against the same
    toggle written out in full with 30 ns after each edge, as the power proof waits."""
    ss = corners.corner("ss_100C_1v60")
    view = discover("a21oi_1", out_dir=tmp_path)
    job = next(j for j in power.input_jobs(view, subckt(view), ss, HEADER, [0.01]) if j.name.endswith("/A1/A2&B1"))
    ours = power.input_power_job(job.deck, dict(job.params))
    assert ours["window_rise_ns"][0] > 2.0
    ramp = delay.Thresholds.from_header(HEADER).ramp_ns(0.01)
    start, fall, stop = power.START_NS, power.START_NS + ramp + 30.0, power.START_NS + 2 * ramp + 60.0
    lines = ["* a21oi_1 quiet toggle written out in full", *kit.model_cards("ss"), ".temp 100", subckt(view),
             "VVPWR VPWR 0 1.6", "VVPB VPB 0 1.6", "VVGND VGND 0 0", "VVNB VNB 0 0", "VA2 A2 0 1.6", "VB1 B1 0 1.6",
             f"VA1 A1 0 PWL(0 0 {start}n 0 {start + ramp}n 1.6 {fall}n 1.6 {fall + ramp}n 0)",
             f"X1 {' '.join(view['ports'])} {view['cell']}", ".options reltol=1e-4", f".tran 5p {stop}n 0 5p",
             f".meas tran fall integ i(VVPWR) from={fall}n to={stop}n", ".end"]
    got, log = batch_ngspice(lines, tmp_path, ("fall",))
    assert "fall" in got, log[-2000:]
    assert ours["supply_charge_fall_pc"][0] == pytest.approx(-got["fall"] * 1e12, rel=0.15)


def test_a_state_that_switches_the_output_is_refused(views):
    view = views["nand2_1"]
    ramp = delay.Thresholds.from_header(HEADER).ramp_ns(SLEW_NS)
    text = power.input_deck_text(view, subckt(view), TT, "A", {"B": 1}, ramp)
    params = {"cell": view["cell"], "pin": "A", "outputs": ["Y"], "vdd": 1.8, "header": HEADER,
              "supply": "VVPWR", "slews_ns": [SLEW_NS]}
    with pytest.raises(power.PowerError, match="crosses half the swing"):
        power.input_power_job(text, params)


def test_an_edge_that_never_settles_fails_after_its_reruns(views, monkeypatch):
    view = views["nand2_1"]
    job = power.input_jobs(view, subckt(view), TT, HEADER, [SLEW_NS])[0]
    monkeypatch.setattr(power, "TAIL_SHARE", -1.0)
    monkeypatch.setattr(power, "MAX_RERUNS", 1)
    with pytest.raises(power.PowerError, match="after 2 runs .last wait 2 ns"):
        power.input_power_job(job.deck, dict(job.params))


def input_results(view):
    found = {}
    for pin in view["inputs"]:
        for side in power.quiet_states(view, pin):
            found[power.input_job_name(view, TT, pin, side)] = {
                "slews_ns": [0.01, 0.1], "supply_charge_rise_pc": [-0.002, -0.0018],
                "supply_charge_fall_pc": [0.0021, 0.0024], "window_rise_ns": [1.0, 1.2], "window_fall_ns": [1.0, 2.0]}
    return found


def test_input_groups_by_hand():
    view = table_view(["A", "B"], lambda a, b: not (a and b))
    groups = power.input_groups(view, input_results(view), TT, leakage_by_vector(view))
    assert set(groups) == {"A", "B"} and [g["when"] for g in groups["A"]] == ["!B"]
    # A toggling with B low: vectors !A&!B and A&!B, 1 and 3 uW
    assert groups["A"][0]["rise_power"] == pytest.approx([-0.0036 - 2e-3, -0.00324 - 2.4e-3])
    assert groups["A"][0]["fall_power"] == pytest.approx([0.00378 - 2e-3, 0.00432 - 4e-3])


@pytest.mark.parametrize("garble", ["missing", "short", "no slews"])
def test_missing_or_garbled_input_result_fails(garble):
    view = table_view(["A", "B"], lambda a, b: not (a and b))
    results = input_results(view)
    name = power.input_job_name(view, TT, "B", {"A": 0})
    if garble == "missing":
        results.pop(name)
    elif garble == "short":
        results[name]["window_fall_ns"].pop()
    else:
        results[name]["slews_ns"] = []
    with pytest.raises(power.PowerError):
        power.input_groups(view, results, TT, leakage_by_vector(view))


def test_decks_name_their_gmin_and_sources(views):
    view = views["nand2_1"]
    text = leakage.jobs(view, subckt(view), TT, UNITS)[0].deck
    assert ".option gmin=1e-18" in text and "* gmin is 1e-18 S." in text
    assert "print -(i(VVPB)+i(VVPWR))" in text and text.startswith("* sky130_fd_sc_hd__nand2_1 leakage")
    text = power.input_jobs(view, subckt(view), TT, HEADER, [SLEW_NS])[0].deck
    assert ".save i(VVPWR) v(A) v(Y)" in text and "VB B 0 0" in text
    assert Path(power.DECKS / "input_power.sp").read_text().startswith("* {title}")
