import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kerrow import corners, kit
from kerrow.characterise import delay
from kerrow.characterise.library import load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty.table import Table
from kerrow.report import stage as stage_report
from kerrow.report.stage import StageReportError
from kerrow.studies import sizing, sta_report, stage, stage_design, stage_run, stage_sim
from kerrow.studies.sizing import PathError, SizingError
from kerrow.studies.stage import WalkError
from kerrow.studies.stage_design import Arc, DesignError
from kerrow.studies.stage_run import StageError
from kerrow.studies.stage_sim import StageRunError
from kerrow.variation import ci_sample

ROOT = Path(__file__).resolve().parents[1]
DISCOVERY = ROOT / "build" / "discovery"
# written by `kerrow study stage` on a CI build
STUDY = Path(__file__).parent / "cases" / "stage" / "study_stage.json"
TT = corners.corner("tt_025C_1v80")
HEADER = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
          "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
          "slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_fall": 20,
          "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1.0}
GOOD_TOML = """[stage]
chain_stages = 5
cycle_ns = 1.6
launch_slew_ns = 0.05

[vector]
a = 1
b = 0
"""


@pytest.fixture(scope="module")
def views():
    return {c: load_view(kit.full_name(c), DISCOVERY) for c in stage_design.CELLS}


@pytest.fixture(scope="module")
def committed():
    design = stage_design.read_design()
    return design, stage_design.stage_netlist(design.chain_stages)


# the design file

def test_ci_sample_holds_every_state_the_stage_times(views, committed):
    design, netlist = committed
    for path in stage_design.timed_paths(netlist, views, design):
        for arc in path.arcs:
            found, state = stage_sim.view_state(views[arc.cell], arc)
            assert ci_sample.in_ci(views[arc.cell], found, state), f"{path.name}: {arc.instance} {arc.when}"

def test_committed_design_is_read():
    design = stage_design.read_design()
    assert (design.chain_stages, design.cycle_ns, design.launch_slew_ns, design.a, design.b) == (5, 1.59, 0.05, 1, 0)



def test_committed_design_holds_the_sizing_search_result():
    design = stage_design.read_design()
    found = json.loads((ROOT / "designs" / "stage_sizing.json").read_text())
    assert (design.chain_stages, design.cycle_ns) == (found["chain_stages"], found["cycle_ns"])
    assert found["generator"].startswith("`kerrow study stage --size`")
    assert sizing.within(found["hold_budget"])
    chosen = [t for t in found["trials"] if t["fits"]]
    assert [t["chain_stages"] for t in chosen] == [design.chain_stages] == [found["trials"][-1]["chain_stages"]]

def test_chain_of_one_is_read(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text(GOOD_TOML.replace("chain_stages = 5", "chain_stages = 1"))
    assert stage_design.read_design(path).chain_stages == 1


@pytest.mark.parametrize("old, new, message", [
    ("[stage]", "[stage", "garbled"),
    ("launch_slew_ns = 0.05\n", "", "garbled"),
    ("chain_stages = 5", "chain_stages = 0", "chain_stages 0"),
    ("cycle_ns = 1.6", "cycle_ns = -1.6", "cycle_ns -1.6"),
    ("a = 1", "a = 0", "a=0, b=0"),
    ("b = 0", "b = 1", "a=1, b=1"),
])
def test_bad_design_fails_naming_the_file(tmp_path, old, new, message):
    path = tmp_path / "stage.toml"
    path.write_text(GOOD_TOML.replace(old, new))
    with pytest.raises(DesignError, match=re.escape(str(path)) + ".*" + re.escape(message)):
        stage_design.read_design(path)


def test_missing_design_fails_naming_the_file(tmp_path):
    with pytest.raises(DesignError, match=re.escape(str(tmp_path / "none.toml"))):
        stage_design.read_design(tmp_path / "none.toml")


# the netlist

@pytest.mark.parametrize("n", [1, 5])
def test_netlist_chain_and_loads(n):
    netlist = stage_design.stage_netlist(n)
    cells = {i.name: i.cell for i in netlist.instances}
    assert [c for name, c in cells.items() if name.startswith("chain")] == ["maj3_4"] * n
    assert [c for name, c in cells.items() if name.startswith("load")] == ["xnor2_1"] * (n + 1)
    for net in ["c1", "c2", "c3"] + [f"r{j}" for j in range(n)]:
        assert sorted((cell, pin) for _, cell, pin in netlist.loads(net)) == [("maj3_4", "C"), ("xnor2_1", "B")], net
    assert sorted((cell, pin) for _, cell, pin in netlist.loads(f"r{n}")) == [("inv_1", "A"), ("xnor2_1", "B")]
    for net in netlist.outputs:
        assert netlist.loads(net) == [(f"capture_{net}", "inv_1", "A")]


def test_netlist_without_a_chain_fails():
    with pytest.raises(DesignError, match="a chain of 0 maj3_4"):
        stage_design.stage_netlist(0)


# timed paths

@pytest.mark.parametrize("n", [1, 5])
def test_timed_paths_and_their_states(views, committed, n):
    paths = stage_design.timed_paths(stage_design.stage_netlist(n), views, committed[0])
    assert len(paths) == 11
    expected = {"maj3_4": ("C", "X", "A&!B"), "xnor2_1": ("B", "Y", "!A"), "inv_1": ("A", "Y", None)}
    for p in paths:
        for a in p.arcs:
            assert (a.related_pin, a.pin, a.when) == expected[a.cell], (p.name, a.instance)
    by_name = {p.name: p for p in paths}
    carry = by_name["c0_fall_c4"]
    assert carry.end_edge == "fall" and [a.out_edge for a in carry.arcs] == ["fall"] * 4
    assert by_name["c0_rise_s0"].end_edge == "fall"
    chain = by_name["req_rise_done"]
    assert [a.instance for a in chain.arcs] == ["head"] + [f"chain{j}" for j in range(1, n + 1)] + ["tail"]
    assert [a.out_edge for a in chain.arcs[1:-1]] == ["fall"] * n and chain.end_edge == "rise"


def test_view_without_the_carry_state_fails_naming_the_cell(views, committed):
    bare = dict(views, maj3_4=dict(views["maj3_4"], arcs=[]))
    with pytest.raises(DesignError, match="sky130_fd_sc_hd__maj3_4: no arc C->X"):
        stage_design.timed_paths(committed[1], bare, committed[0])


# committed design files

def test_committed_design_files_pass(views, committed):
    verilog, spice = stage_run.check_design_files(committed[1], views, stage_design.DESIGN)
    assert (verilog.name, spice.name) == ("stage.v", "stage.sp")


def test_edited_or_missing_design_file_fails_naming_it(tmp_path, views, committed):
    folder = tmp_path / "designs"
    shutil.copytree(ROOT / "designs", folder)
    verilog = folder / "stage.v"
    verilog.write_text(verilog.read_text().replace("endmodule", "endmodulE"))
    with pytest.raises(StageError, match=re.escape(str(verilog))):
        stage_run.check_design_files(committed[1], views, folder / "stage.toml")

    shutil.copy(ROOT / "designs" / "stage.v", verilog)
    (folder / "stage.sp").unlink()
    with pytest.raises(StageError, match=re.escape(str(folder / "stage.sp"))):
        stage_run.check_design_files(committed[1], views, folder / "stage.toml")


# crossings

def test_crossings_of_a_ramp_up_and_down():
    time_s = np.array([0.0, 1.0, 2.5, 3.0, 4.0]) * 1e-9
    volts = np.array([0.0, 0.5, 1.5, 1.0, 0.0])
    found = stage_sim.crossings(time_s, volts, 0.9)
    assert [e for _, e in found] == ["rise", "fall"]
    # 1 + 0.4 * 1.5 and 3 + 0.1 * 1
    assert [t for t, _ in found] == pytest.approx([1.6, 3.1])


def test_sample_on_the_level_crosses_once():
    found = stage_sim.crossings(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.9, 1.8]), 0.9)
    assert found == [(pytest.approx(1.0), "rise")]


def test_flat_waveform_has_no_crossing():
    assert stage_sim.crossings(np.array([0.0, 1e-9]), np.array([1.8, 1.8]), 0.9) == []


def test_crossings_agree_with_ngspice_meas(session):
    view = load_view(kit.full_name("inv_1"), DISCOVERY)
    arc = view["arcs"][0]
    thresholds = delay.Thresholds.from_header(HEADER)
    text = delay.arc_deck_text(view, read_subckt(view["file"], view["cell"]).text, TT, arc, arc["states"][0],
                               thresholds)
    session.load(text, name="inv_1 A->Y")
    session.command("tran 2p 0.3n")
    time_s = session.vector("time")
    half_v = 0.5 * TT.vdd
    (in_ns, in_edge), = stage_sim.crossings(time_s, session.vector("v(a)"), half_v)
    (out_ns, out_edge), = stage_sim.crossings(time_s, session.vector("v(y)"), half_v)
    meas_s = session.measure(f"meas tran cell_fall trig v(a) val={half_v} rise=1 targ v(y) val={half_v} fall=1")
    assert (in_edge, out_edge) == ("rise", "fall")
    assert abs((out_ns - in_ns) - meas_s * 1e9) < 1e-5


# in-stage delays from crossings

FALL_NS = {"c0": 0.100, "c1": 0.331, "c2": 0.559, "c3": 0.794, "c4": 0.906, "s0": 0.193, "s1": 0.424,
           "s2": 0.654, "s3": 0.884, "req": 0.100, "done": 1.329,
           **{f"r{j}": 0.142 + 0.227 * j + 0.001 * j * j for j in range(6)}}
RISE_NS = {"c0": 0.100, "c1": 0.245, "c2": 0.392, "c3": 0.538, "c4": 0.673, "s0": 0.140, "s1": 0.285,
           "s2": 0.432, "s3": 0.579}


def crossings_of(netlist, paths):
    found = {}
    for p in paths:
        copy = stage_sim.timed_launch(stage_sim.LAUNCH, p)[0]
        times = RISE_NS if copy == "rise" else FALL_NS
        for net, edge in [(p.start, p.start_edge)] + [(a.out_net, a.out_edge) for a in p.arcs]:
            found[stage_sim.node(netlist, copy, net)] = [(times[net], edge)]
    return found


def history_crossings_of(netlist, paths, cycle_ns=2.0):
    """Three edges on every node, a cycle apart: the fall times, the rise times a cycle on, the fall
    times two cycles on less 5 ps a node of the path (the toggled edge is faster)."""
    found = {}
    for p in paths:
        copy = stage_sim.timed_launch(stage_sim.HISTORY, p)[0]
        nets = [(p.start, p.start_edge)] + [(a.out_net, a.out_edge) for a in p.arcs]
        for k, (net, edge) in enumerate(nets):
            if p.start == "req":
                first, second, third = FALL_NS[net], FALL_NS[net] + cycle_ns, FALL_NS[net] + 2 * cycle_ns - 0.005 * k
                other = stage_design.flip(edge)
                found[stage_sim.node(netlist, copy, net)] = [(first, edge), (second, other), (third, edge)]
            elif p.start_edge == "fall":
                found[stage_sim.node(netlist, copy, net)] = [
                    (FALL_NS[net], edge), (RISE_NS[net] + cycle_ns, stage_design.flip(edge)),
                    (FALL_NS[net] + 2 * cycle_ns - 0.005 * k, edge)]
    return found


@pytest.fixture(scope="module")
def timed(views, committed):
    design, netlist = committed
    return netlist, stage_design.timed_paths(netlist, views, design)


def test_node_names_of_each_copy(timed):
    netlist, _ = timed
    assert [stage_sim.node(netlist, "rise", n) for n in ("c0", "c1", "s2", "req")] == \
        ["rise_c0", "xrise.c1", "rise_s2", "req"]
    assert [stage_sim.node(netlist, "fall", n) for n in ("r3", "done")] == ["xchain.r3", "done"]
    assert [stage_sim.node(netlist, None, n) for n in ("r0", "req")] == ["xchain.r0", "req"]


def test_path_delay_is_the_sum_of_its_arcs(timed):
    netlist, paths = timed
    path_ns, arc_ns = stage_sim.stage_delays(crossings_of(netlist, paths), netlist, paths, "synthetic")
    for p in paths:
        assert path_ns[p.name] == pytest.approx(sum(arc_ns[(p.name, k)] for k in range(len(p.arcs))))
    assert path_ns["c0_fall_c4"] == pytest.approx(0.806)
    assert path_ns["c0_rise_c4"] == pytest.approx(0.573)
    assert arc_ns[("c0_rise_s2", 2)] == pytest.approx(0.432 - 0.392)
    assert path_ns["req_rise_done"] == pytest.approx(1.229)
    assert arc_ns[("req_rise_done", 0)] == pytest.approx(0.042)


@pytest.mark.parametrize("node, seen, message", [
    ("xfall.c2", [], "never"),
    ("fall_s1", [(0.424, "rise"), (0.441, "fall")], r"\['rise', 'fall'\]"),
    ("xrise.c3", [(0.538, "fall")], r"\['fall'\], expected \['rise'\]"),
])
def test_node_that_does_not_switch_once_fails(timed, node, seen, message):
    netlist, paths = timed
    found = crossings_of(netlist, paths)
    found[node] = seen
    with pytest.raises(StageRunError, match=f"synthetic: node {re.escape(node)} crosses 50% as {message}"):
        stage_sim.stage_delays(found, netlist, paths, "synthetic")



def test_history_run_times_each_path_on_its_last_launch(timed):
    netlist, paths = timed
    path_ns, arc_ns = stage_sim.stage_delays(history_crossings_of(netlist, paths), netlist, paths, "synthetic",
                                             stage_sim.HISTORY)
    # the third edge of c0 and of the request, 5 ps faster an arc than the first
    assert path_ns["c0_fall_c4"] == pytest.approx(0.806 - 4 * 0.005)
    assert path_ns["req_rise_done"] == pytest.approx(1.229 - 7 * 0.005)
    assert path_ns["c0_rise_c4"] == pytest.approx(0.573)
    assert arc_ns[("c0_fall_s1", 1)] == pytest.approx(0.424 - 0.331 - 0.005)


def test_history_run_node_with_two_edges_fails(timed):
    netlist, paths = timed
    found = history_crossings_of(netlist, paths)
    found["xlogic.c2"] = found["xlogic.c2"][:2]
    with pytest.raises(StageRunError, match=r"node xlogic.c2 crosses 50% as \['fall', 'rise'\], expected "
                                            r"\['fall', 'rise', 'fall'\]"):
        stage_sim.stage_delays(found, netlist, paths, "synthetic", stage_sim.HISTORY)


def test_timed_launch_picks_the_last_edge_of_the_start():
    rise = stage_design.TimedPath("c0_rise_c4", "c0", "rise", "c4", "rise", ())
    fall = stage_design.TimedPath("c0_fall_c4", "c0", "fall", "c4", "fall", ())
    chain = stage_design.TimedPath("req_rise_done", "req", "rise", "done", "rise", ())
    assert stage_sim.timed_launch(stage_sim.HISTORY, rise)[:2] == ("logic", 1)
    assert stage_sim.timed_launch(stage_sim.HISTORY, fall)[:2] == ("logic", 2)
    assert stage_sim.timed_launch(stage_sim.HISTORY, chain)[:2] == (None, 2)
    assert stage_sim.timed_launch(stage_sim.LAUNCH, rise)[:2] == ("rise", 0)
    assert stage_sim.timed_launch(stage_sim.LAUNCH, fall)[:2] == ("fall", 0)
    never = stage_sim.Sequence("odd", {"logic": ("fall",)}, ("fall",))
    with pytest.raises(StageRunError, match="never makes a rise edge"):
        stage_sim.timed_launch(never, chain)


def test_source_makes_its_edges_a_cycle_apart():
    assert stage_sim.pwl(("fall", "rise"), 0.1, 1.5, 0.1, 1.8) == \
        "PWL(0n 1.8 0.1n 1.8 0.2n 0 1.6n 0 1.7n 1.8)"
    assert stage_sim.pwl(("rise",), 0.1, 1.5, 0.1, 1.8) == "PWL(0n 0 0.1n 0 0.2n 1.8)"


def test_history_budgets_against_a_hand_calculation():
    errors = {"long": PathError(0.001, 0.010, 0.0), "short": PathError(0.0, 0.003, 0.0),
              "chain": PathError(-0.002, 0.020, 0.0)}
    found = {"paths": {"long": "c0_fall_c4", "short": "c0_rise_s0", "chain": "req_rise_done"}, "_errors": errors}
    dc = {"c0_fall_c4": 0.900, "c0_rise_s0": 0.040, "req_rise_done": 1.230}
    toggled = {"c0_fall_c4": 0.880, "c0_rise_s0": 0.039, "req_rise_done": 1.200}
    record = stage_run.history_record(found, dc, toggled, 1.6)
    # long 11 + 20, short 3 + 1, chain 18 + 30 ps; MS 320 ps, MH 39 + 1600 - 1200 = 439 ps
    assert record["totals_ns"] == pytest.approx({"long": 0.031, "short": 0.004, "chain": 0.048})
    assert record["setup_margin_ns"] == pytest.approx(0.320)
    assert record["setup_budget"] == pytest.approx(0.017 / 0.320)
    assert record["hold_margin_ns"] == pytest.approx(0.439)
    assert record["hold_budget"] == pytest.approx(-0.044 / 0.439)


def test_opensta_hands_on_the_greatest_slew_of_the_arc(tmp_path, views, committed):
    # OpenSTA 3.1 merges the slews of groups whose `when` the constants make false; the second walk
    # repeats that rule, and this test fails when OpenSTA changes it
    design, netlist = committed
    lib = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
    verilog = tmp_path / "stage.v"
    verilog.write_text(stage_design.verilog(netlist, "test"))
    paths = [p for p in stage_design.timed_paths(netlist, views, design) if p.name == "c0_rise_c4"]
    found = sta_report.run_sta(lib, verilog, design, paths, tmp_path / "sta.log")
    library = stage.read_library(lib)
    arc = paths[0].arcs[0]
    load = stage.load_pf(library, netlist, arc.out_net, arc.out_edge)
    own = stage.arc_table(library, arc, "rise_transition").lookup(design.launch_slew_ns, load)
    merged = stage.merged_transition(library, arc, design.launch_slew_ns, load)
    assert found["c0_rise_c4"]["arcs"][0]["slew_ns"] == pytest.approx(merged, abs=1e-6)
    assert merged - own > 0.001

# the error budget

@pytest.mark.parametrize("sign", [1, -1])
def test_path_error_terms_against_a_hand_calculation(sign):
    library = [0.100, 0.200]
    direct = [0.100 - sign * 0.008, 0.200 - sign * 0.012]
    in_stage = [direct[0] + sign * 0.014, direct[1] + sign * 0.016]
    error = sizing.path_error(library, direct, in_stage, 0.31, 0.31 + sign * 0.004)
    # table +20 ps, ramp -30 ps, step -4 ps for sign 1
    assert (error.table_ns, error.ramp_ns, error.step_ns) == pytest.approx((sign * 0.020, -sign * 0.030, -sign * 0.004))
    assert error.total_ns == pytest.approx(-sign * 0.014)


@pytest.mark.parametrize("direct, fine_ns", [([0.1], 0.3), ([0.1, float("nan")], 0.3), ([0.1, 0.2], "0.3")])
def test_garbled_path_error_input_fails(direct, fine_ns):
    with pytest.raises(SizingError):
        sizing.path_error([0.1, 0.2], direct, [0.1, 0.2], 0.3, fine_ns)


def test_budgets_at_one_point():
    chain = PathError(-0.005, 0.027, 0.0001)
    long = PathError(-0.004, 0.016, 0.00004)
    short = PathError(-0.0001, 0.0031, 0.00003)
    # (0.0221 - 0.01204) / 0.32 and (0.00303 - 0.0221) / 0.41
    assert sizing.setup_budget(chain, long, 0.32) == pytest.approx(0.0314375)
    assert sizing.hold_budget(short, chain, 0.41) == pytest.approx(-0.0465122, rel=1e-6)


def test_budget_without_a_margin_fails():
    zero = PathError(0.0, 0.0, 0.0)
    with pytest.raises(SizingError, match="setup margin 0"):
        sizing.setup_budget(zero, zero, 0.0)
    with pytest.raises(SizingError, match="hold margin -0.01"):
        sizing.hold_budget(zero, zero, -0.01)


def test_chain_that_never_fits_fails_at_its_count():
    with pytest.raises(SizingError, match=r"1 to 3 maj3_4 fits: at N = 3 .*10.0% of D_long.*\+20.00%"):
        sizing.smallest_chain(lambda n: (0.1, 1.0, 0.2), count=3)


@pytest.mark.parametrize("budget", [0.05, -0.05])
def test_chain_with_a_budget_of_five_percent_fits(budget):
    n, records = sizing.smallest_chain(lambda n: (0.5, 1.0, budget if n >= 3 else 0.2))
    assert n == 3 and [r["fits"] for r in records] == [False, False, True]


@pytest.mark.parametrize("budget", [0.0500001, -0.0500001])
def test_chain_just_past_five_percent_is_refused(budget):
    n, records = sizing.smallest_chain(lambda n: (0.5, 1.0, budget if n == 3 else 0.04 if n == 4 else 0.2))
    assert n == 4 and not records[2]["fits"]


def test_setup_margin_under_a_quarter_of_d_long_is_refused():
    n, _ = sizing.smallest_chain(lambda n: (0.2499999 if n == 1 else 0.25, 1.0, 0.0))
    assert n == 2


SHORT = PathError(0.001, -0.0005, 0.0)
CHAIN = PathError(0.004, 0.006, 0.00025)


def test_smallest_cycle_within_the_hold_budget():
    # hold budget -9.75 ps / MH; MH = T_c - 250 ps, so T_c = 0.44 gives -5.13% and 0.45 gives -4.875%
    cycle_ns, budget = sizing.smallest_cycle(0.25, 0.5, SHORT, CHAIN)
    assert cycle_ns == 0.45 and budget == pytest.approx(-0.04875)


def test_cycle_that_never_fits_fails_with_the_last_budget():
    with pytest.raises(SizingError, match=r"up to 0.03 ns .* the last was -32.50%"):
        sizing.smallest_cycle(0.5, 0.5, SHORT, CHAIN, count=3)
    with pytest.raises(SizingError, match="never positive"):
        sizing.smallest_cycle(0.25, 0.5, SHORT, CHAIN, count=10)


# merged slews

SLEW_NS = (0.01, 0.05, 0.2)
LOAD_PF = (0.001, 0.01, 0.05)
HIGH = [[0.020, 0.060, 0.210], [0.030, 0.075, 0.240], [0.055, 0.110, 0.290]]
LOW = [[v - 0.005 for v in row] for row in HIGH]
DECOY = [[1.0, 1.1, 1.2], [1.3, 1.4, 1.5], [1.6, 1.7, 1.8]]
CARRY = Arc("carry0", "maj3_4", "C", "X", "positive_unate", "A&!B", "c0", "c1", "fall", "fall")


def carry_library(state_values, plain_values):
    tables = {("X", "C", "positive_unate", "A&!B", "fall_transition"): Table(SLEW_NS, LOAD_PF, state_values),
              ("X", "C", "positive_unate", None, "fall_transition"): Table(SLEW_NS, LOAD_PF, plain_values),
              ("X", "C", "positive_unate", "A&!B", "cell_fall"): Table(SLEW_NS, LOAD_PF, DECOY),
              ("X", "C", "positive_unate", "A&!B", "rise_transition"): Table(SLEW_NS, LOAD_PF, DECOY),
              ("X", "A", "positive_unate", "B&!C", "fall_transition"): Table(SLEW_NS, LOAD_PF, DECOY)}
    return stage.Library(Path("carry.lib"), {"maj3_4": tables}, {})


@pytest.mark.parametrize("state_values, plain_values", [(HIGH, LOW), (LOW, HIGH)])
def test_merged_transition_is_the_greatest_group(state_values, plain_values):
    # last interval of both axes: t = (0.14 - 0.05) / 0.15 = 0.6, u = (0.03 - 0.01) / 0.04 = 0.5
    expected = 0.4 * 0.5 * 0.075 + 0.6 * 0.5 * 0.110 + 0.4 * 0.5 * 0.240 + 0.6 * 0.5 * 0.290
    found = stage.merged_transition(carry_library(state_values, plain_values), CARRY, 0.14, 0.03)
    assert found == pytest.approx(expected) and expected == pytest.approx(0.183)


def test_merged_transition_without_a_group_fails_naming_the_library():
    arc = Arc("carry0", "maj3_4", "B", "X", "positive_unate", "A&!C", "b0", "c1", "fall", "fall")
    with pytest.raises(WalkError, match=r"carry.lib: maj3_4 B->X when A&!C \(positive_unate\) has no fall_transition"):
        stage.merged_transition(carry_library(HIGH, LOW), arc, 0.14, 0.03)


# gates

def path_entry(**shares):
    entry = {"stage_ns": 0.5, "walk_ns": 0.51, "sta_ns": 0.51, "walk_error": 0.0, "sta_error": 0.0, "walk_sta": 0.0,
             "sigma_agreement": 0.0}
    entry.update(shares)
    return entry


def test_paths_within_every_gate_pass():
    record = {"c0_fall_c4": path_entry(walk_error=0.0999, sta_error=-0.0999, walk_sta=0.00499,
                                       sigma_agreement=-0.00999)}
    assert stage_run.gate_failures("tt_025C_1v80", record) == []


@pytest.mark.parametrize("key, value, message", [
    ("walk_error", 0.1001, "C5 tt_025C_1v80 c0_fall_c4: walk"),
    ("walk_error", -0.1001, "C5 tt_025C_1v80 c0_fall_c4: walk"),
    ("sta_error", 0.1001, "C5 tt_025C_1v80 c0_fall_c4: sta"),
    ("sta_error", -0.1001, "C5 tt_025C_1v80 c0_fall_c4: sta"),
    ("walk_sta", 0.00501, "misses OpenSTA's by +0.501%"),
    ("walk_sta", -0.00501, "misses OpenSTA's by -0.501%"),
    ("sigma_agreement", 0.01001, "sigma by +1.001%"),
    ("sigma_agreement", -0.01001, "sigma by -1.001%"),
])
def test_path_just_past_a_gate_fails(key, value, message):
    record = {"c0_rise_s0": path_entry(), "c0_fall_c4": path_entry(**{key: value})}
    missed = stage_run.gate_failures("tt_025C_1v80", record)
    assert len(missed) == 1 and message in missed[0] and "c0_fall_c4" in missed[0]


def test_path_without_an_error_fails_naming_it():
    entry = path_entry()
    del entry["sta_error"]
    with pytest.raises(KeyError, match="sta_error"):
        stage_run.gate_failures("tt_025C_1v80", {"c0_fall_c4": entry})


BUDGET = {"setup_margin_ns": 0.25, "long_ns": 1.0, "setup_budget": 0.05, "hold_budget": -0.05}


def test_budget_within_every_limit_passes():
    assert stage_run.budget_failures(BUDGET) == []


@pytest.mark.parametrize("key, value, message", [
    ("setup_margin_ns", 0.2499999, "MS 250.0 ps is under 25% of D_long"),
    ("setup_budget", 0.0500001, "the setup budget is +5.00%"),
    ("hold_budget", -0.0501, "the hold budget is -5.01%"),
])
def test_budget_just_past_a_limit_fails(key, value, message):
    missed = stage_run.budget_failures(dict(BUDGET, **{key: value}))
    assert len(missed) == 1 and missed[0].startswith(message)


# the report

@pytest.fixture(scope="module")
def study():
    return stage_report.read_study(STUDY)


def test_report_has_every_section(study):
    text = stage_report.render(study)
    for heading in ("## Timed paths", "### tt_025C_1v80", "### ss_100C_1v60", "### ff_n40C_1v95", "## Margins",
                    "## Error budget", "## Path sigma at tt_025C_1v80"):
        assert f"\n{heading}\n" in text, heading
    assert "| c0_fall_c4 | 4 | 905.14 | 917.40 | +1.35% |" in text
    assert "| D_long | c0_fall_c4 | -3.67 | +15.92 | +0.04 | +12.29 |" in text
    assert "## Sizing" not in text and "## Missed" not in text


@pytest.mark.parametrize("errors, worst", [((0.02, -0.03), "-3.00%, walk on b"), ((-0.03, 0.02), "-3.00%, walk on a")])
def test_report_names_the_largest_error(errors, worst):
    paths = {name: {"walk_error": e, "sta_error": 0.001} for name, e in zip("ab", errors)}
    assert worst in stage_report.worst_line({"corners": {"tt_025C_1v80": {"paths": paths}}})


def garbled_study(path, change):
    data = json.loads(STUDY.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("write, message", [
    (None, "no stage study file"),
    (lambda p: p.write_text("{\"corners\": "), "garbled stage study file"),
    (lambda p: garbled_study(p, lambda d: d.pop("budget")), "the stage study file has no budget"),
    (lambda p: garbled_study(p, lambda d: d["corners"]["ss_100C_1v60"]["paths"]["c0_rise_s2"].pop("stage_ns")),
     "ss_100C_1v60 path c0_rise_s2 lacks stage_ns"),
    (lambda p: garbled_study(p, lambda d: d["history"].pop("hold_budget")), "the history run lacks hold_budget"),
    (lambda p: garbled_study(p, lambda d: d["corners"]["tt_025C_1v80"]["paths"]["c0_fall_s1"].pop("walk_sigma_rho1_ns")),
     "tt_025C_1v80 path c0_fall_s1 lacks walk_sigma_rho1_ns"),
])
def test_bad_study_file_fails_naming_it(tmp_path, write, message):
    path = tmp_path / "stage.json"
    if write is not None:
        write(path)
    with pytest.raises(StageReportError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        stage_report.read_study(path)


SIZING = {"chain_stages": 5, "cycle_ns": 1.6, "hold_budget": -0.0482, "run": "a record built in this test",
          "trials": [{"chain_stages": 4, "setup_margin_ns": 0.2, "long_ns": 0.9, "setup_budget": 0.06, "fits": False},
                     {"chain_stages": 5, "setup_margin_ns": 0.324, "long_ns": 0.905, "setup_budget": 0.0325,
                      "fits": True}]}


def test_report_with_a_sizing_file_prints_the_sizing_table(tmp_path):
    sizing_path = tmp_path / "stage_sizing.json"
    sizing_path.write_text(json.dumps(SIZING))
    out = tmp_path / "reports" / "stage.md"
    stage_report.write(STUDY, out, sizing_path)
    text = out.read_text()
    assert "\n## Sizing\n" in text and "N = 5 and\nT_c = 1.6 ns, with a hold budget of -4.82%" in text
    assert "| 4 | 200.0 | 22.2% | +6.00% | no |" in text and "| 5 | 324.0 | 35.8% | +3.25% | yes |" in text


def test_sizing_file_without_its_run_fails_naming_it(tmp_path):
    sizing_path = tmp_path / "stage_sizing.json"
    sizing_path.write_text(json.dumps({k: v for k, v in SIZING.items() if k != "run"}))
    with pytest.raises(StageReportError, match=re.escape(f"{sizing_path}: the stage sizing file has no run")):
        stage_report.write(STUDY, tmp_path / "stage.md", sizing_path)
