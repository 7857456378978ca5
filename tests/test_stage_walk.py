import json
import math
from pathlib import Path

import pytest

from kerrow.studies import stage
from kerrow.studies.stage import WalkError
from kerrow.studies.stage_design import Arc, Netlist, TimedPath

CASES = Path(__file__).parent / "cases" / "stage"
LIB = CASES / "walk_three.lib"
SIGMA_JSON = CASES / "walk_sigma.json"
NLDM = ((0.02, 0.2), (0.002, 0.02))
SIGMA = ((0.01, 0.1), (0.001, 0.01))
LAUNCH_SLEW_NS = 0.05

# the case library's tables on the path's edges
INV_CELL_FALL = [[0.022, 0.083], [0.047, 0.118]]
INV_FALL_TRANSITION = [[0.019, 0.092], [0.041, 0.124]]
MAJ_CELL_FALL = [[0.143, 0.236], [0.192, 0.297]]
MAJ_FALL_TRANSITION = [[0.029, 0.104], [0.052, 0.139]]
XNOR_CELL_RISE = [[0.052, 0.141], [0.083, 0.186]]
XNOR_RISE_TRANSITION = [[0.041, 0.162], [0.072, 0.201]]
INV_SIGMA_CELL_FALL = [[0.0009, 0.0027], [0.0013, 0.0036]]
INV_SIGMA_FALL_TRANSITION = [[0.0005, 0.0018], [0.0008, 0.0024]]
MAJ_SIGMA_CELL_FALL = [[0.0034, 0.0058], [0.0043, 0.0071]]
MAJ_SIGMA_FALL_TRANSITION = [[0.0006, 0.0017], [0.0011, 0.0023]]
XNOR_SIGMA_CELL_RISE = [[0.0014, 0.0037], [0.0019, 0.0046]]

# fall_capacitance of maj3_4 C and xnor2_1 B, of xnor2_1 B and inv_1 A; rise_capacitance of inv_1 A
N1_FALL_PF = 0.0035 + 0.0036
N2_FALL_PF = 0.0036 + 0.0019
OUT_RISE_PF = 0.0021

U1 = Arc("u1", "inv_1", "A", "Y", "negative_unate", None, "in", "n1", "rise", "fall")
U2 = Arc("u2", "maj3_4", "C", "X", "positive_unate", "A&!B", "n1", "n2", "fall", "fall")
U3 = Arc("u3", "xnor2_1", "B", "Y", "negative_unate", "!A", "n2", "out", "fall", "rise")
THREE = TimedPath("in_rise_out", "in", "rise", "out", "rise", (U1, U2, U3))


def bilinear(values, x, y, axes=NLDM):
    t = (x - axes[0][0]) / (axes[0][1] - axes[0][0])
    u = (y - axes[1][0]) / (axes[1][1] - axes[1][0])
    return ((1 - t) * (1 - u) * values[0][0] + t * (1 - u) * values[1][0]
            + (1 - t) * u * values[0][1] + t * u * values[1][1])


def slew_slope(values, y, axes=NLDM):
    u = (y - axes[1][0]) / (axes[1][1] - axes[1][0])
    return ((1 - u) * (values[1][0] - values[0][0]) + u * (values[1][1] - values[0][1])) / (axes[0][1] - axes[0][0])


@pytest.fixture(scope="module")
def library():
    return stage.read_library(LIB)


@pytest.fixture(scope="module")
def netlist():
    n = Netlist(1, ["in", "hi", "lo"], ["out"])
    n.add("u1", "inv_1", A="in", Y="n1")
    n.add("u2", "maj3_4", A="hi", B="lo", C="n1", X="n2")
    n.add("u3", "xnor2_1", A="lo", B="n2", Y="out")
    n.add("k1", "xnor2_1", A="lo", B="n1", Y="k1_y")
    n.add("k2", "inv_1", A="n2", Y="k2_y")
    n.add("k3", "inv_1", A="out", Y="k3_y")
    return n


def operating_points():
    """(slew in, load) of the three arcs, by the formulas."""
    s2 = bilinear(INV_FALL_TRANSITION, LAUNCH_SLEW_NS, N1_FALL_PF)
    s3 = bilinear(MAJ_FALL_TRANSITION, s2, N2_FALL_PF)
    return [(LAUNCH_SLEW_NS, N1_FALL_PF), (s2, N2_FALL_PF), (s3, OUT_RISE_PF)]


def test_walk_means_against_a_hand_calculation(library, netlist):
    timing = stage.walk(THREE, netlist, library, LAUNCH_SLEW_NS, sigma=False)
    points = operating_points()
    delays = [bilinear(table, *p) for table, p in zip((INV_CELL_FALL, MAJ_CELL_FALL, XNOR_CELL_RISE), points)]

    assert [a.load_pf for a in timing.arcs] == pytest.approx([p[1] for p in points], rel=1e-12)
    assert [a.slew_in_ns for a in timing.arcs] == pytest.approx([p[0] for p in points], rel=1e-12)
    assert [a.delay_ns for a in timing.arcs] == pytest.approx(delays, rel=1e-12)
    assert timing.arcs[-1].slew_out_ns == pytest.approx(bilinear(XNOR_RISE_TRANSITION, *points[2]), rel=1e-12)
    assert timing.mean_ns == pytest.approx(sum(delays), rel=1e-12)
    assert (timing.plain_sigma_ns, timing.sigma_ns, timing.arcs[0].sigma_delay_ns) == (None, None, None)


def test_walk_sigma_against_a_hand_calculation(library, netlist):
    calls = []

    def rho(arc, slew_ns, load_pf):
        calls.append((arc.instance, slew_ns, load_pf))
        return {"u1": 0.6, "u2": -0.3}[arc.instance]

    timing = stage.walk(THREE, netlist, library, LAUNCH_SLEW_NS, rho=rho)
    (s1, l1), (s2, l2), (s3, l3) = operating_points()
    G2 = slew_slope(XNOR_CELL_RISE, l3)
    G1 = slew_slope(MAJ_CELL_FALL, l2) + slew_slope(MAJ_FALL_TRANSITION, l2) * G2
    sd = [bilinear(INV_SIGMA_CELL_FALL, s1, l1, SIGMA), bilinear(MAJ_SIGMA_CELL_FALL, s2, l2, SIGMA),
          bilinear(XNOR_SIGMA_CELL_RISE, s3, l3, SIGMA)]
    ss = [bilinear(INV_SIGMA_FALL_TRANSITION, s1, l1, SIGMA), bilinear(MAJ_SIGMA_FALL_TRANSITION, s2, l2, SIGMA)]
    variance = (sd[0] ** 2 + G1 ** 2 * ss[0] ** 2 + 2 * 0.6 * G1 * sd[0] * ss[0]
                + sd[1] ** 2 + G2 ** 2 * ss[1] ** 2 - 2 * 0.3 * G2 * sd[1] * ss[1] + sd[2] ** 2)

    assert G1 > 0.1 and G2 > 0.1
    assert [a.downstream for a in timing.arcs] == pytest.approx([G1, G2, 0.0], rel=1e-12)
    assert timing.plain_sigma_ns == pytest.approx(math.sqrt(sum(s ** 2 for s in sd)), rel=1e-12)
    assert timing.sigma_ns == pytest.approx(math.sqrt(variance), rel=1e-12)
    assert calls == [("u1", s1, l1), ("u2", pytest.approx(s2, rel=1e-12), pytest.approx(l2, rel=1e-12))]
    assert (timing.arcs[-1].sigma_slew_ns, timing.arcs[-1].rho) == (None, None)

    uncorrelated = stage.walk(THREE, netlist, library, LAUNCH_SLEW_NS)
    assert uncorrelated.sigma_ns == pytest.approx(
        math.sqrt(variance - 2 * 0.6 * G1 * sd[0] * ss[0] + 2 * 0.3 * G2 * sd[1] * ss[1]), rel=1e-12)


@pytest.mark.parametrize("value", [1.0001, -1.0001, math.nan, None])
def test_rho_that_is_not_a_correlation_fails(library, netlist, value):
    with pytest.raises(WalkError, match=r"inv_1 A->Y when \(none\): rho"):
        stage.walk(THREE, netlist, library, LAUNCH_SLEW_NS, rho=lambda arc, slew_ns, load_pf: value)
    assert stage.walk(THREE, netlist, library, LAUNCH_SLEW_NS, rho=lambda arc, slew_ns, load_pf: 1.0).sigma_ns > 0


def test_group_without_lvf_fails_naming_it(library, netlist):
    other_state = Arc("u2", "maj3_4", "C", "X", "positive_unate", "!A&B", "n1", "n2", "fall", "fall")
    path = TimedPath("in_rise_out", "in", "rise", "out", "rise", (U1, other_state, U3))
    with pytest.raises(WalkError, match=r"maj3_4 C->X when !A&B .* no ocv_sigma_cell_fall"):
        stage.walk(path, netlist, library, LAUNCH_SLEW_NS)
    assert stage.walk(path, netlist, library, LAUNCH_SLEW_NS, sigma=False).mean_ns > 0


def test_missing_transition_sigma_before_another_arc_fails(library, netlist):
    captured = Arc("k3", "inv_1", "A", "Y", "negative_unate", None, "out", "k3_y", "rise", "fall")
    path = TimedPath("n2_fall_k3_y", "n2", "fall", "k3_y", "fall", (U3, captured))
    with pytest.raises(WalkError, match=r"xnor2_1 B->Y when !A .* no ocv_sigma_rise_transition"):
        stage.walk(path, netlist, library, LAUNCH_SLEW_NS)


@pytest.mark.parametrize("arc, message", [
    (Arc("u3", "xnor2_1", "B", "Y", "negative_unate", None, "n2", "out", "fall", "rise"),
     r"xnor2_1 B->Y when \(none\) .* no cell_rise"),
    (Arc("u3", "xnor2_1", "A", "Y", "negative_unate", "!B", "n2", "out", "fall", "rise"),
     r"xnor2_1 A->Y when !B .* no cell_rise"),
    (Arc("k2", "inv_1", "Z", "Y", "negative_unate", None, "n2", "k2_y", "fall", "rise"), r"inv_1 Z->Y"),
])
def test_missing_nldm_table_fails_naming_the_group(library, netlist, arc, message):
    with pytest.raises(WalkError, match=message):
        stage.walk(TimedPath("p", "n2", "fall", arc.out_net, "rise", (arc,)), netlist, library, 0.05)


def test_load_pin_without_capacitance_fails(library):
    n = Netlist(1, ["in"], ["n1"])
    n.add("u1", "inv_1", A="in", Y="n1")
    n.add("k1", "maj3_4", A="n1", B="lo", D="n1", X="k1_x")
    with pytest.raises(WalkError, match=r"maj3_4 pin D \(k1 on n1\)"):
        stage.walk(TimedPath("p", "in", "rise", "n1", "fall", (U1,)), n, library, 0.05)


@pytest.mark.parametrize("slew_ns", [0.0, -0.01, math.nan, "0.05", True])
def test_launch_slew_that_is_not_positive_fails(library, netlist, slew_ns):
    with pytest.raises(WalkError, match="launch slew"):
        stage.walk(THREE, netlist, library, slew_ns)


def test_missing_library_fails_naming_it(tmp_path):
    with pytest.raises(WalkError, match="nokit_tt.lib"):
        stage.read_library(tmp_path / "nokit_tt.lib")


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"0.143, 0.236"', '"0.143, 0.2x6"'),
    lambda text: text.replace("sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__xnor2_2"),
])
def test_garbled_library_fails_naming_it(tmp_path, garble):
    path = tmp_path / "garbled.lib"
    path.write_text(garble(LIB.read_text()))
    with pytest.raises(WalkError, match="garbled.lib"):
        stage.read_library(path)


def file_rho(cell, edge, slew_ns, load_pf):
    """rho at a point of the case sigma file, by the formula."""
    data = json.loads(SIGMA_JSON.read_text())
    sigma_v = [d["sigma_v"] for d in data["devices"][f"sky130_fd_sc_hd__{cell}"]]
    found = {e["table"]: e["library"] for e in data["entries"] if e["cell"].endswith(cell)
             and e["table"] in (f"cell_{edge}", f"{edge}_transition")
             and (e["slew_ns"], e["load_pf"]) == (slew_ns, load_pf)}
    delay, transition = found[f"cell_{edge}"], found[f"{edge}_transition"]
    slopes = zip(delay["slopes_ns_per_v"], transition["slopes_ns_per_v"], sigma_v)
    covariance = sum(b * c * s ** 2 for b, c, s in slopes)
    return covariance / (delay["sigma_ns"] * transition["sigma_ns"])


@pytest.fixture(scope="module")
def rho(library):
    return stage.correlations(SIGMA_JSON, library)


def test_rho_at_a_grid_point_and_off_it(rho):
    assert rho(U2, 0.1, 0.001) == pytest.approx(file_rho("maj3_4", "fall", 0.1, 0.001), rel=1e-12)
    corners = [[file_rho("maj3_4", "fall", s, c) for c in SIGMA[1]] for s in SIGMA[0]]
    assert rho(U2, 0.04, 0.006) == pytest.approx(bilinear(corners, 0.04, 0.006, SIGMA), rel=1e-12)
    rise = Arc("u2", "maj3_4", "C", "X", "positive_unate", "A&!B", "n1", "n2", "rise", "rise")
    assert rho(rise, 0.01, 0.01) == pytest.approx(file_rho("maj3_4", "rise", 0.01, 0.01), rel=1e-12)


@pytest.mark.parametrize("arc, cell, edge, limit", [
    (Arc("u2", "maj3_4", "C", "X", "positive_unate", "A&!B", "n1", "n2", "rise", "rise"), "maj3_4", "rise", 1.0),
    (Arc("u1", "inv_1", "A", "Y", "negative_unate", None, "in", "n1", "fall", "rise"), "inv_1", "rise", -1.0),
])
def test_rho_past_either_limit_is_clamped(rho, arc, cell, edge, limit):
    corners = [[file_rho(cell, edge, s, c) for c in SIGMA[1]] for s in SIGMA[0]]
    assert abs(bilinear(corners, 0.005, 0.03, SIGMA)) > 1
    assert rho(arc, 0.005, 0.03) == limit


def test_rho_of_a_group_without_transition_sigma_fails(rho):
    with pytest.raises(WalkError, match=r"no rho for xnor2_1 B->Y when !A rise"):
        rho(U3, 0.05, 0.002)


def test_missing_point_fails_naming_it(tmp_path, library):
    data = json.loads(SIGMA_JSON.read_text())
    dropped = ("sky130_fd_sc_hd__maj3_4", "fall_transition", 0.1, 0.01)
    data["entries"] = [e for e in data["entries"] if (e["cell"], e["table"], e["slew_ns"], e["load_pf"]) != dropped]
    path = tmp_path / "short_sigma.json"
    path.write_text(json.dumps(data))
    with pytest.raises(WalkError, match=r"short_sigma.json: 0 fall_transition entries for maj3_4 C->X when A&!B fall "
                                        r"at slew 0.1 ns, load 0.01 pF"):
        stage.correlations(path, library)


@pytest.mark.parametrize("text", [
    None, '{"entries": [', '{"devices": {}}', '{"entries": [{"cell": 1}], "devices": {}}',
])
def test_missing_or_garbled_sigma_file_fails_naming_it(tmp_path, library, text):
    path = tmp_path / "nokit_sigma.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WalkError, match="nokit_sigma.json"):
        stage.correlations(path, library)


def test_library_without_transition_sigma_gives_no_rho():
    with pytest.raises(WalkError, match="no group carries both"):
        stage.correlations(SIGMA_JSON, stage.read_library(LIB, cells=("xnor2_1",)))


@pytest.mark.parametrize("rise_ns, fall_ns, setup, hold", [(0.56, 0.92, "fall", "rise"), (0.92, 0.56, "rise", "fall")])
def test_setup_takes_the_greater_and_hold_the_lesser(rise_ns, fall_ns, setup, hold):
    assert stage.setup_edge({"rise": rise_ns, "fall": fall_ns}) == setup
    assert stage.hold_edge({"rise": rise_ns, "fall": fall_ns}) == hold


@pytest.mark.parametrize("values", [{"rise": 0.5}, {"rise": 0.5, "fall": math.nan}, {"rise": 0.5, "fall": "0.4"}])
def test_edge_pick_with_a_missing_or_garbled_value_fails(values):
    with pytest.raises(WalkError, match="fall"):
        stage.setup_edge(values)
    with pytest.raises(WalkError, match="fall"):
        stage.hold_edge(values)


def test_margins_at_one_point():
    assert stage.setup_margin_ns(1.25, 0.92) == pytest.approx(0.33, abs=1e-12)
    assert stage.hold_margin_ns(0.043, 1.6, 1.25) == pytest.approx(0.393, abs=1e-12)


STAGE_PATHS = [TimedPath(name, name.split("_")[0], name.split("_")[1], name.split("_")[2], "rise", ())
               for name in ("c0_fall_s0", "c0_fall_c4", "c0_rise_s0", "c0_rise_c4", "req_rise_done")]


@pytest.mark.parametrize("s0_ns, c4_ns, long_path, short_path", [
    (0.09, 0.92, "c0_fall_c4", "c0_fall_s0"),
    (0.92, 0.09, "c0_fall_s0", "c0_fall_c4"),
])
def test_path_groups_pick_the_greatest_and_least_of_each_edge(s0_ns, c4_ns, long_path, short_path):
    values = {"c0_fall_s0": s0_ns, "c0_fall_c4": c4_ns, "c0_rise_s0": 0.04, "c0_rise_c4": 0.56, "req_rise_done": 1.25}
    groups = stage.path_groups(values, STAGE_PATHS)
    assert (groups.long_path["fall"], groups.short_path["fall"]) == (long_path, short_path)
    assert (groups.long_ns, groups.short_ns) == ({"rise": 0.56, "fall": 0.92}, {"rise": 0.04, "fall": 0.09})
    assert groups.chain_ns == 1.25


def test_path_groups_with_a_missing_path_fail():
    values = {"c0_fall_s0": 0.09, "c0_rise_s0": 0.04, "c0_rise_c4": 0.56, "req_rise_done": 1.25}
    with pytest.raises(WalkError, match="c0_fall_c4"):
        stage.path_groups(values, STAGE_PATHS)
    with pytest.raises(WalkError, match="req_rise_done"):
        stage.path_groups(dict(values, c0_fall_c4=0.92), STAGE_PATHS[:-1])
