import json
import re
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.discovery import DiscoveryError, NetlistError, discover
from kerrow.discovery import arcs as arc_finder
from kerrow.discovery import ccc, function, pins
from kerrow.discovery.boolean import MAX_INPUTS, BooleanError, evaluate, minimal_sop, truth_table
from kerrow.discovery.netlist import Subckt, read_subckt

CASES = Path(__file__).parent / "cases" / "discovery"
CELLS = ("a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_4", "buf_8", "inv_1", "nand2_1")
FUNCTIONS = {   # as the kit's Liberty writes them
    "a21oi_1": "(!A1&!B1) | (!A2&!B1)", "o2bb2a_2": "(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)",
    "mux2i_1": "(!A0&!S) | (!A1&S)", "xnor2_1": "(!A&!B) | (A&B)", "maj3_4": "(A&B) | (A&C) | (B&C)",
    "buf_8": "(A)", "inv_1": "(!A)", "nand2_1": "(!A) | (!B)"}
STATES = {"a21oi_1": 5, "o2bb2a_2": 12, "mux2i_1": 6, "xnor2_1": 4, "maj3_4": 6, "buf_8": 1, "inv_1": 1,
          "nand2_1": 2}   # 37 arc states in all
PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("discovery")
    return {cell: discover(cell, out_dir=out) for cell in CELLS}, out


# D1-D4 on the eight cells

def test_eight_cells_discovered(views):
    found, out = views
    for cell in CELLS:
        view = found[cell]
        assert view["cell"] == kit.full_name(cell)
        assert view["pg_pins"] == PG and view["related_bias_pin"] == {"VGND": "VNB", "VPWR": "VPB"}
        assert view["functions"] == {view["outputs"][0]: FUNCTIONS[cell]}
        assert sum(len(a["states"]) for a in view["arcs"]) == STATES[cell]
        assert json.loads((out / f"{cell}.json").read_text()) == view


def test_both_senses_of_one_pin(views):
    found, _ = views
    senses = [(a["related_pin"], a["timing_sense"]) for a in found["mux2i_1"]["arcs"]]
    assert senses == [("A0", "negative_unate"), ("A1", "negative_unate"), ("S", "negative_unate"),
                      ("S", "positive_unate")]
    s_arcs = [a for a in found["mux2i_1"]["arcs"] if a["related_pin"] == "S"]
    assert [st["when"] for a in s_arcs for st in a["states"]] == ["!A0&A1", "A0&!A1"]


def test_cccs(views):
    found, _ = views
    assert [len(found[c]["cccs"]) for c in CELLS] == [1, 3, 2, 2, 2, 2, 1, 1]
    subckt = read_subckt(kit.spice_file(), kit.full_name("buf_8"))
    comps = ccc.components(subckt, pins.bind(subckt))
    assert comps[0].drives == ("X",) and comps[1].drives == ("a_27_47#",)
    assert ccc.next_stages(comps) == [[], [0]]


# renamed ports, swapped channels

def renamed_copy(cell, folder):
    subckt = read_subckt(kit.spice_file(), kit.full_name(cell))
    names = {port: f"P{len(subckt.ports) - 1 - i}" for i, port in enumerate(subckt.ports)}
    lines = []
    for line in subckt.text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words = words[:2] + [names[w] for w in words[2:]]
        elif words and words[0].startswith("X"):
            words[1], words[3] = words[3], words[1]
            words = [words[0]] + [names.get(w, w) for w in words[1:5]] + words[5:]
        lines.append(" ".join(words))
    path = folder / f"{cell}_renamed.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, {new: old for old, new in names.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_renamed_ports_and_swapped_channels_bind_alike(cell, views, tmp_path):
    original = views[0][cell]
    path, back = renamed_copy(cell, tmp_path)
    view = discover(kit.full_name(cell), netlist_file=path, out_dir=tmp_path / "out")
    unname = lambda text: re.sub(r"\bP\d+\b", lambda m: back[m.group(0)], text)
    assert {back[p]: t for p, t in view["pg_pins"].items()} == original["pg_pins"]
    assert {back[p]: back[b] for p, b in view["related_bias_pin"].items()} == original["related_bias_pin"]
    assert [back[p] for p in view["inputs"]] == original["inputs"]
    assert [back[p] for p in view["outputs"]] == original["outputs"]
    assert {back[o]: unname(f) for o, f in view["functions"].items()} == original["functions"]
    assert json.loads(unname(json.dumps(view["arcs"]))) == original["arcs"]


# new-user netlist faults

@pytest.mark.parametrize("case, line, words", [
    ("missing_ends", 3, "no .ends"),
    ("unknown_model", 6, "unknown device model sky130_fd_pr__res_generic_po"),
    ("port_on_nothing", 3, "port NC fits no pin kind"),
    ("other_line", 6, "'R1' is not a subcircuit call"),
    ("garbled_width", 5, "w=wide is not a positive number"),
])
def test_faulty_netlist_fails_and_writes_nothing(case, line, words, tmp_path):
    stale = tmp_path / f"case_{case}.json"
    stale.write_text("{}")
    path = CASES / f"{case}.sp"
    with pytest.raises(DiscoveryError) as error:
        discover(f"case_{case}", netlist_file=path, out_dir=tmp_path)
    assert f"{path}:{line}:" in str(error.value) and words in str(error.value)
    assert not stale.exists()


def test_vector_between_rails_is_reported(tmp_path):
    path = CASES / "ratioed_fight.sp"
    with pytest.raises(DiscoveryError, match=r"ratioed_fight.sp:4: case_ratioed_fight output Y at A=0 B=1 "
                                             r"sits at \d\.\d+ V, not within 10% of a rail"):
        discover("case_ratioed_fight", netlist_file=path, out_dir=tmp_path)
    assert not list(tmp_path.iterdir())
    assert discover("inv_1", out_dir=tmp_path)["functions"] == {"Y": "(!A)"}   # the session survives


def test_subckt_not_in_file():
    with pytest.raises(NetlistError, match=r"port_on_nothing.sp:\d+: no .subckt case_absent"):
        read_subckt(CASES / "port_on_nothing.sp", "case_absent")


def test_unknown_kit_fails_naming_it(tmp_path):
    stale = tmp_path / "inv_1.json"
    stale.write_text("{}")
    with pytest.raises(kit.KitError, match="nokit"):
        discover("inv_1", kit="nokit", out_dir=tmp_path)
    assert not stale.exists()


def test_continuation_nf_mult_and_swapped_channel():
    subckt = read_subckt(CASES / "folded_inverter.sp", "case_folded_inverter")
    n, p = subckt.transistors
    assert (n.kind, n.w_um, n.l_um, n.nf, n.mult) == ("n", 1.3, 0.15, 2, 1)
    assert (p.kind, p.w_um, p.l_um, p.nf, p.mult) == ("p", 2.0, 0.15, 2, 2)
    assert subckt.text.endswith(".ends case_folded_inverter") and "case_after" not in subckt.text
    bound = pins.bind(subckt)
    assert bound.outputs == ("Y",) and bound.pg_pins["VGND"] == "primary_ground"


# D2 rules, D3 limits

def test_pin_kind_rules():
    assert pins.pin_kind(False, {"p"}, set()) == "primary_power"
    assert pins.pin_kind(False, {"n"}, set()) == "primary_ground"
    assert pins.pin_kind(False, {"n", "p"}, set()) == "output"
    assert pins.pin_kind(False, set(), {"p"}) == "nwell"
    assert pins.pin_kind(False, set(), {"n"}) == "pwell"
    assert pins.pin_kind(True, set(), set()) == "input"
    assert pins.pin_kind(True, {"n"}, set()) is None        # a gate that is also a channel terminal
    assert pins.pin_kind(False, set(), {"n", "p"}) is None  # both wells on one port
    assert pins.pin_kind(False, set(), set()) is None       # on nothing


def test_rail_fraction_just_past_each_side():
    assert function.logic_level(0.18) == 0 and function.logic_level(0.1801) is None
    assert function.logic_level(1.62) == 1 and function.logic_level(1.6199) is None


def test_more_inputs_than_d3_solves():
    names = tuple(f"I{i}" for i in range(MAX_INPUTS + 1))
    subckt = Subckt("case_wide", names, (), "case_wide.sp", 1, "")
    bound = pins.Pins({}, {}, names, ("Y",))
    with pytest.raises(DiscoveryError, match="7 inputs"):
        function.truth_tables(subckt, bound)


# minimal sums and functions

@pytest.mark.parametrize("truth, names, expected", [
    ([0, 1, 1, 0], ("A", "B"), "(A&!B) | (!A&B)"),   # the kit's xor2 form, term for term
    ([0, 1, 1, 0, 1, 0, 0, 1], ("A", "B", "CIN"), "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"),
    ([1, 0, 0, 1], ("A", "B"), "(!A&!B) | (A&B)"),
    ([0, 0, 0, 1, 0, 1, 1, 1], ("A", "B", "C"), "(A&B) | (A&C) | (B&C)"),
    ([1, 1, 1, 0], ("A", "B"), "(!A) | (!B)"),
    ([0, 0, 0, 0], ("A", "B"), "0"),
    ([1, 1], ("A",), "1"),
])
def test_minimal_sop(truth, names, expected):
    assert minimal_sop(truth, names) == expected


def test_tied_covers_give_one_answer():
    # f = m(0,1,2,5,6,7) has two minimal covers of three terms; the choice must not vary.
    truth = [1, 1, 1, 0, 0, 1, 1, 1]
    first = minimal_sop(truth, ("A", "B", "C"))
    assert first == minimal_sop(truth, ("A", "B", "C")) and first.count("|") == 2
    assert truth_table(first, ("A", "B", "C")) == truth


def test_six_inputs_solve_and_seven_raise():
    six = [int(k == 63) for k in range(64)]
    assert minimal_sop(six, tuple("ABCDEF")) == "(A&B&C&D&E&F)"
    with pytest.raises(BooleanError, match="more than the 6"):
        minimal_sop([0] * 128, tuple("ABCDEFG"))


def test_evaluate_liberty_syntax():
    a = {"A": 1, "B": 0, "C": 1}
    assert evaluate("A B", a) == 0 and evaluate("A*C", a) == 1 and evaluate("B'", a) == 1
    assert evaluate("A+B", a) == 1 and evaluate("A ^ C", a) == 0 and evaluate("!(A&B) | B", a) == 1
    assert evaluate("B | A & C", a) == 1 and evaluate("A & B ^ C", a) == 1   # ^ binds before &
    assert evaluate("0 | 1", a) == 1


@pytest.mark.parametrize("garbled", ["A&", "(A|B", "A|B)", "A # B", "", "A&&B", "!", "A|*B"])
def test_evaluate_garbled_raises(garbled):
    with pytest.raises(BooleanError):
        evaluate(garbled, {"A": 1, "B": 0})


def test_evaluate_unassigned_name_raises():
    with pytest.raises(BooleanError, match="C"):
        evaluate("A&C", {"A": 1})


# arc states and groups

def test_input_with_both_senses_and_either_state_order():
    inputs = ("A0", "A1", "S")
    truth = truth_table("(A0&!S) | (A1&S)", inputs)   # mux2: S rises 0->1 with A0=0,A1=1 and falls with A0=1,A1=0
    states = arc_finder.sensitising_states(inputs, truth, "S")
    assert [(s.when, s.timing_sense) for s in states] == [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]
    forward = arc_finder.group(states, inputs, "X")
    assert forward == arc_finder.group(list(reversed(states)), inputs, "X")
    assert [(a["related_pin"], a["timing_sense"]) for a in forward] == [("S", "negative_unate"),
                                                                      ("S", "positive_unate")]
    everything = [s for pin in inputs for s in arc_finder.sensitising_states(inputs, truth, pin)]
    assert arc_finder.group(everything, inputs, "X") == arc_finder.group(everything[::-1], inputs, "X")


def test_truth_table_of_wrong_size_raises():
    with pytest.raises(BooleanError):
        arc_finder.sensitising_states(("A", "B"), [0, 1, 1], "A")
