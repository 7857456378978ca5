import copy
import math
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kerrow import kit, tools
from kerrow.corners import corner
from kerrow.liberty.header import read_header, text_of
from kerrow.liberty.reader import LibertyReadError, read_tables
from kerrow.liberty.table import Table
from kerrow.liberty.writer import LibertyWriteError, write_library

CASES = Path(__file__).parent / "cases" / "liberty"
POWER_CASES = Path(__file__).parent / "cases" / "power"
GENERATOR = "kerrow build tt_025C_1v80, run test_writer, commit 0000000"
SLEWS_NS = [0.01, 0.05, 0.2, 0.9]
A21OI_LOADS_PF = [0.0005, 0.003, 0.012, 0.05, 0.0791]
INV_LOADS_PF = [0.0005, 0.004, 0.02, 0.1]
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


def _grid(loads, a, b, c, d):
    # Made-up values with a cross term and digits past %.10g's reach.
    return [[a + b * x + c * y + d * x * y + 1.234567890123e-7 for y in loads] for x in SLEWS_NS]


def _arc(related, when, loads, k):
    return {"related_pin": related, "timing_sense": "negative_unate", "when": when,
            "index_1": SLEWS_NS, "index_2": loads,
            "cell_rise": _grid(loads, 0.021 * k, 0.31, 4.7, 1.3),
            "cell_fall": _grid(loads, 0.017 * k, 0.22, 3.1, 0.9),
            "rise_transition": _grid(loads, 0.031, 0.52, 9.2, 0.7),
            "fall_transition": _grid(loads, 0.026, 0.45, 6.3, 0.4)}


def _input(name, pf):
    return {"name": name, "direction": "input", "capacitance": pf, "rise_capacitance": pf * 1.031,
            "fall_capacitance": pf * 0.969}


def two_cells():
    a21oi = {"name": "sky130_fd_sc_hd__a21oi_1", "area": 5.1234567891234,
             "pg_pins": dict(PG_PINS), "related_bias_pin": dict(BIAS),
             "pins": [_input("A1", 0.00213), _input("A2", 0.00221), _input("B1", 0.00232),
                      {"name": "Y", "direction": "output", "function": "(!A1&!B1) | (!A2&!B1)",
                       "max_capacitance": 0.0791,
                       "timing": [_arc("A1", None, A21OI_LOADS_PF, 1), _arc("A2", None, A21OI_LOADS_PF, 2),
                                  _arc("B1", None, A21OI_LOADS_PF, 3), _arc("B1", "A1&!A2", A21OI_LOADS_PF, 4),
                                  _arc("B1", "!A1&A2", A21OI_LOADS_PF, 5)]}]}
    inv = {"name": "sky130_fd_sc_hd__inv_1", "area": 3.7536, "pg_pins": dict(PG_PINS),
           "related_bias_pin": dict(BIAS),
           "pins": [_input("A", 0.00241),
                    {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.1,
                     "timing": [_arc("A", None, INV_LOADS_PF, 1)]}]}
    return [a21oi, inv]


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt_025C_1v80"))


@pytest.fixture
def written(tmp_path, header):
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    text = write_library(path, header, corner("tt_025C_1v80"), two_cells(), GENERATOR)
    return path, text


def _printed(value):
    return float("%.10g" % value)


def test_round_trip_library_attributes(written, header):
    path, text = written
    assert path.read_text() == text
    assert text.splitlines()[0] == f"/* {GENERATOR} */"
    library = parse_liberty(text)
    assert text_of(library.args[0]) == "kerrow__tt_025C_1v80"
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert text_of(library[name]) == header["units"][name]
    for name in ("input_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_derate_from_library", "default_max_transition"):
        assert library[name] == header[name]
    conditions = library.get_group("operating_conditions")
    assert text_of(conditions.args[0]) == "tt_025C_1v80" == text_of(library["default_operating_conditions"])
    assert (conditions["voltage"], conditions["temperature"], conditions["process"]) == (1.8, 25, 1)
    assert {text_of(n): v for n, v in library.get_attributes("voltage_map")} == {
        "VGND": 0, "VNB": 0, "VPB": 1.8, "VPWR": 1.8}
    templates = {text_of(g.args[0]) for g in library.get_groups("lu_table_template")}
    assert templates == {"kerrow_del_4x5_1", "kerrow_del_4x4_2"}


def test_round_trip_cells_and_pins(written):
    library = parse_liberty(written[1])
    cell = library.get_group("cell", "sky130_fd_sc_hd__a21oi_1")
    assert cell["area"] == _printed(5.1234567891234) != 5.1234567891234
    pg = {text_of(g.args[0]): g for g in cell.get_groups("pg_pin")}
    assert {n: text_of(g["pg_type"]) for n, g in pg.items()} == PG_PINS
    assert text_of(pg["VPWR"]["related_bias_pin"]) == "VPB" and text_of(pg["VGND"]["related_bias_pin"]) == "VNB"
    assert text_of(pg["VNB"]["physical_connection"]) == "device_layer"
    assert pg["VPWR"]["physical_connection"] is None
    a1 = cell.get_group("pin", "A1")
    assert (a1["capacitance"], a1["rise_capacitance"]) == (0.00213, _printed(0.00213 * 1.031))
    assert text_of(a1["related_power_pin"]) == "VPWR" and text_of(a1["related_ground_pin"]) == "VGND"
    y = cell.get_group("pin", "Y")
    assert text_of(y["function"]) == "(!A1&!B1) | (!A2&!B1)" and y["max_capacitance"] == 0.0791
    timing = y.get_groups("timing")
    assert [(text_of(t["related_pin"]), None if t["when"] is None else text_of(t["when"])) for t in timing] == [
        ("A1", None), ("A2", None), ("B1", None), ("B1", "A1&!A2"), ("B1", "!A1&A2")]
    assert all(text_of(t["timing_type"]) == "combinational" for t in timing)


def test_reader_gives_back_every_table(written):
    path = written[0]
    tables = read_tables(path, "sky130_fd_sc_hd__a21oi_1")
    assert len(tables) == 5 * 4
    sent = {(a["related_pin"], a["when"]): a for a in two_cells()[0]["pins"][3]["timing"]}
    for (pin, related, sense, when, kind), table in tables.items():
        assert (pin, sense) == ("Y", "negative_unate")
        arc = sent[(related, when)]
        assert table.index_1 == SLEWS_NS and table.index_2 == A21OI_LOADS_PF
        assert table.values == [[_printed(v) for v in row] for row in arc[kind]]
    inv = read_tables(path, "sky130_fd_sc_hd__inv_1")
    assert inv[("Y", "A", "negative_unate", None, "cell_fall")].index_2 == INV_LOADS_PF


def test_opensta_reads_it_without_warning(written):
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                    capture_output=True, text=True, wait_s=60, env={**os.environ, "KERROW_LIB": str(written[0])})
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "kerrow_cell_count 2" in output, output
    assert set(re.findall(r"kerrow_cell (\S+)", output)) == {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"}


def test_opensta_check_sees_a_warning(tmp_path, written):
    # The check above can fail: a when naming no port draws OpenSTA's warning.
    bad = tmp_path / "bad.lib"
    bad.write_text(written[1].replace('when : "A1&!A2"', 'when : "Q9"'))
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                    capture_output=True, text=True, wait_s=60, env={**os.environ, "KERROW_LIB": str(bad)})
    assert "Warning" in run.stdout + run.stderr


def test_yosys_reads_it(written):
    run = tools.yosys(["-p", f"read_liberty -lib {written[0]}"], capture_output=True, text=True, wait_s=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert "Imported 2 cell types" in output, output


def test_ss_corner_voltages(tmp_path):
    ss = corner("ss_100C_1v60")
    text = write_library(tmp_path / "ss.lib", read_header(kit.liberty_file(ss.header)), ss, two_cells(), GENERATOR)
    library = parse_liberty(text)
    assert {text_of(n): v for n, v in library.get_attributes("voltage_map")} == {
        "VGND": 0, "VNB": 0, "VPB": 1.6, "VPWR": 1.6}
    assert (library["nom_voltage"], library["nom_temperature"]) == (1.6, 100)


def _garble(edit):
    cells = two_cells()
    edit(cells[0], cells[0]["pins"][3], cells[0]["pins"][3]["timing"][3])
    return cells


GARBLED = {
    "ragged values": lambda c, y, t: t["cell_rise"][2].pop(),
    "missing table": lambda c, y, t: t.pop("fall_transition"),
    "NaN in a table": lambda c, y, t: t["rise_transition"][1].__setitem__(2, math.nan),
    "negative transition": lambda c, y, t: t["fall_transition"][0].__setitem__(0, -0.01),
    "index not increasing": lambda c, y, t: t.__setitem__("index_1", [0.01, 0.2, 0.05, 0.9]),
    "missing when key": lambda c, y, t: t.pop("when"),
    "when names no pin": lambda c, y, t: t.__setitem__("when", "A1&!C9"),
    "related pin not an input": lambda c, y, t: t.__setitem__("related_pin", "Y"),
    "two groups on one key": lambda c, y, t: y["timing"].append(copy.deepcopy(t)),
    "missing capacitance": lambda c, y, t: c["pins"][0].pop("fall_capacitance"),
    "missing function": lambda c, y, t: y.pop("function"),
    "missing area": lambda c, y, t: c.pop("area"),
    "no primary power": lambda c, y, t: c["pg_pins"].__setitem__("VPWR", "nwell"),
    "bias pin not a well": lambda c, y, t: c["related_bias_pin"].__setitem__("VPWR", "VGND"),
    "a table the writer does not write": lambda c, y, t: t.__setitem__("ocv_skewness_cell_rise", t["cell_rise"]),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_cell_raises_before_writing(tmp_path, header, name):
    _refused(tmp_path, header, _garble(GARBLED[name]))


def _refused(tmp_path, header, cells):
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyWriteError):
        write_library(path, header, corner("tt_025C_1v80"), cells, GENERATOR)
    assert not path.exists() and not list(tmp_path.iterdir())


def test_garbled_cell_leaves_an_earlier_file_whole(written, header):
    path, text = written
    with pytest.raises(LibertyWriteError):
        write_library(path, header, corner("tt_025C_1v80"), _garble(GARBLED["missing table"]), GENERATOR)
    assert path.read_text() == text


def test_header_in_other_units_raises(tmp_path, header):
    in_ps = {**header, "units": {**header["units"], "time_unit": "1ps"}}
    with pytest.raises(LibertyWriteError, match="time_unit"):
        write_library(tmp_path / "ps.lib", in_ps, corner("tt_025C_1v80"), two_cells(), GENERATOR)


def test_generator_line_and_cell_list_must_be_given(tmp_path, header):
    for line in ("", "two\nlines", "ends */ early"):
        with pytest.raises(LibertyWriteError):
            write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), two_cells(), line)
    with pytest.raises(LibertyWriteError):
        write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), [], GENERATOR)


def test_pg_pin_ground_in_one_cell_supply_in_another_raises(tmp_path, header):
    cells = two_cells()
    cells[1]["pg_pins"] = {"VGND": "primary_power", "VPWR": "primary_ground", "VNB": "pwell", "VPB": "nwell"}
    cells[1]["related_bias_pin"] = {}
    with pytest.raises(LibertyWriteError, match="VGND|VPWR"):
        write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), cells, GENERATOR)


def test_same_grid_shares_a_template_and_numbers_share_one_precision(written):
    text = written[1]
    assert text.count('cell_rise ("kerrow_del_4x5_1")') == 5 and text.count('cell_rise ("kerrow_del_4x4_2")') == 1
    numbers = re.findall(r"(?<![\w.])-?\d+\.\d+(?:e[-+]?\d+)?", text)
    assert numbers and all(len(re.sub(r"[-.]|e.*", "", n).lstrip("0")) <= 10 for n in numbers)
    first = two_cells()[0]["pins"][3]["timing"][0]["cell_rise"][0][0]
    assert len(repr(first)) > 12 and repr(first) not in text and f'values ("{"%.10g" % first}, ' in text


def test_reader_refuses_missing_and_garbled_cells(tmp_path, written):
    path, text = written
    with pytest.raises(LibertyReadError, match="0 cell groups"):
        read_tables(path, "sky130_fd_sc_hd__nand2_1")
    ragged = tmp_path / "ragged.lib"
    ragged.write_text(text.replace('values ("0.', 'values ("0.1, 0.', 1))
    with pytest.raises(LibertyReadError, match="values"):
        read_tables(ragged, "sky130_fd_sc_hd__a21oi_1")
    words = tmp_path / "words.lib"
    cell_start = text.index('cell ("sky130_fd_sc_hd__a21oi_1")')
    garbled = text[cell_start:].replace('index_1 ("0.01, ', 'index_1 ("0.01, fast, ', 1)
    words.write_text(text[:cell_start] + garbled)
    with pytest.raises(LibertyReadError, match="not a number"):
        read_tables(words, "sky130_fd_sc_hd__a21oi_1")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: text.index('cell ("sky130_fd_sc_hd__inv_1")') + 200])
    with pytest.raises(LibertyReadError, match="not closed"):
        read_tables(cut, "sky130_fd_sc_hd__inv_1")
    twice = tmp_path / "twice.lib"
    inv_start = text.index('    cell ("sky130_fd_sc_hd__inv_1")')
    twice.write_text(text[:inv_start] + text[inv_start:-2] + text[inv_start:])
    with pytest.raises(LibertyReadError, match="2 cell groups"):
        read_tables(twice, "sky130_fd_sc_hd__inv_1")


# leakage and internal power

A21OI_LEAKAGE_NW = {"!A1&!A2&!B1": 0.00028, "!A1&!A2&B1": 0.0027, "!A1&A2&!B1": 0.00044, "!A1&A2&B1": 0.00271,
                    "A1&!A2&!B1": 0.00043, "A1&!A2&B1": 0.00272, "A1&A2&!B1": 0.000277, "A1&A2&B1": 0.00268}
INV_LEAKAGE_NW = {"!A": 0.00022, "A": 0.0027}


def _energies(rows, cols, base, step):
    # Made-up energies (pJ) that change sign across the table, with digits past %.10g's reach.
    return [[base + step * (i - 2 * j) + 1.234567890123e-7 for j in range(cols)] for i in range(rows)]


def _output_power(related, when, loads, k):
    return {"related_pin": related, "when": when, "index_1": SLEWS_NS, "index_2": loads,
            "rise_power": _energies(len(SLEWS_NS), len(loads), 0.004 * k, 0.0007),
            "fall_power": _energies(len(SLEWS_NS), len(loads), -0.001 * k, 0.0003)}


def _input_power(when, k):
    return {"when": when, "index_1": SLEWS_NS, "rise_power": [-0.0032 * k + 0.0001 * i for i in range(4)],
            "fall_power": [0.0038 * k - 0.0002 * i for i in range(4)]}


def _leakage(cell, states_nw):
    cell["leakage_power"] = [{"when": w, "value": v} for w, v in states_nw.items()]
    cell["cell_leakage_power"] = sum(states_nw.values()) / len(states_nw)


def powered_cells():
    a21oi, inv = two_cells()
    _leakage(a21oi, A21OI_LEAKAGE_NW)
    a21oi["pins"][0]["internal_power"] = [_input_power("!A2&!B1", 1), _input_power("A2&B1", 2)]
    a21oi["pins"][2]["internal_power"] = [_input_power("A1&A2", 3)]
    a21oi["pins"][3]["internal_power"] = [_output_power("A1", None, A21OI_LOADS_PF, 1),
                                          _output_power("A2", None, A21OI_LOADS_PF, 2),
                                          _output_power("B1", None, A21OI_LOADS_PF, 3),
                                          _output_power("B1", "!A1&A2", A21OI_LOADS_PF, 4)]
    _leakage(inv, INV_LEAKAGE_NW)
    inv["pins"][0]["internal_power"] = [_input_power(None, 1)]
    inv["pins"][1]["internal_power"] = [_output_power("A", None, INV_LOADS_PF, 1)]
    return [a21oi, inv]


@pytest.fixture
def powered(tmp_path, header):
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    return path, write_library(path, header, corner("tt_025C_1v80"), powered_cells(), GENERATOR)


def _values(group):
    return [[float(v) for v in text_of(row).split(",")] for row in group["values"]]


def test_power_templates_one_a_grid(powered):
    library = parse_liberty(powered[1])
    templates = {text_of(g.args[0]): g for g in library.get_groups("power_lut_template")}
    assert set(templates) == {"kerrow_pwr_4_1", "kerrow_pwr_4x5_2", "kerrow_pwr_4x4_3"}
    assert text_of(templates["kerrow_pwr_4_1"]["variable_1"]) == "input_transition_time"
    assert templates["kerrow_pwr_4_1"]["variable_2"] is None
    assert text_of(templates["kerrow_pwr_4x5_2"]["variable_2"]) == "total_output_net_capacitance"
    assert [float(v) for v in text_of(templates["kerrow_pwr_4x5_2"]["index_2"][0]).split(",")] == A21OI_LOADS_PF


def test_leakage_groups_round_trip(powered):
    cell = parse_liberty(powered[1]).get_group("cell", "sky130_fd_sc_hd__a21oi_1")
    assert {text_of(g["when"]): g["value"] for g in cell.get_groups("leakage_power")} == A21OI_LEAKAGE_NW
    assert cell["cell_leakage_power"] == _printed(sum(A21OI_LEAKAGE_NW.values()) / 8)


def test_output_internal_power_round_trips(powered):
    y = parse_liberty(powered[1]).get_group("cell", "sky130_fd_sc_hd__a21oi_1").get_group("pin", "Y")
    groups = y.get_groups("internal_power")
    assert [(text_of(g["related_pin"]), g["when"] and text_of(g["when"])) for g in groups] == [
        ("A1", None), ("A2", None), ("B1", None), ("B1", "!A1&A2")]
    sent = _output_power("B1", "!A1&A2", A21OI_LOADS_PF, 4)
    for kind in ("rise_power", "fall_power"):
        table = groups[3].get_group(kind)
        assert text_of(table.args[0]) == "kerrow_pwr_4x5_2"
        assert _values(table) == [[_printed(v) for v in row] for row in sent[kind]]
    assert min(min(row) for row in _values(groups[3].get_group("fall_power"))) < 0   # negative energies stand


def test_input_internal_power_round_trips(powered):
    cell = parse_liberty(powered[1]).get_group("cell", "sky130_fd_sc_hd__a21oi_1")
    groups = cell.get_group("pin", "A1").get_groups("internal_power")
    assert [text_of(g["when"]) for g in groups] == ["!A2&!B1", "A2&B1"]
    rise = groups[1].get_group("rise_power")
    assert text_of(rise.args[0]) == "kerrow_pwr_4_1" and rise["index_2"] is None
    assert _values(rise) == [[_printed(v) for v in _input_power("A2&B1", 2)["rise_power"]]]
    assert cell.get_group("pin", "A2").get_groups("internal_power") == []


def test_opensta_reads_power_without_warning(powered):
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                    capture_output=True, text=True, wait_s=60, env={**os.environ, "KERROW_LIB": str(powered[0])})
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "kerrow_cell_count 2" in output, output


def test_opensta_takes_energies_in_pj_and_leakage_in_nw(powered):
    """OpenSTA's report of one inverter toggled 0.2 times a ns: internal power is that rate times the
    mean rise and fall energy of the input and of the output (looked up at 0.05 ns and 0.01 pF), so a
    writer that put energy in fJ or leakage in pW would be off by a thousand."""
    script = str(POWER_CASES / "power_report.tcl")
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True, wait_s=60,
                    env={**os.environ, "KERROW_LIB": str(powered[0])})
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output, output
    row = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1$", output, re.M)
    assert row, output
    internal_w, leakage_w = float(row.group(1)), float(row.group(3))
    inv = powered_cells()[1]
    given = inv["pins"][0]["internal_power"][0]
    input_pj = sum(Table(SLEWS_NS, None, given[k]).lookup(0.05) for k in ("rise_power", "fall_power")) / 2
    given = inv["pins"][1]["internal_power"][0]
    output_pj = sum(Table(SLEWS_NS, INV_LOADS_PF, given[k]).lookup(0.05, 0.01)
                    for k in ("rise_power", "fall_power")) / 2
    assert internal_w == pytest.approx(0.2e9 * (input_pj + output_pj) * 1e-12, rel=1e-5)
    assert leakage_w == pytest.approx(inv["cell_leakage_power"] * 1e-9, rel=1e-5)


def test_yosys_reads_power(powered):
    run = tools.yosys(["-p", f"read_liberty -lib {powered[0]}"], capture_output=True, text=True, wait_s=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"warning|error", output, re.I), output


def _garble_power(edit):
    cells = powered_cells()
    a21oi = cells[0]
    edit(a21oi, a21oi["pins"][0], a21oi["pins"][3])
    return cells


GARBLED_POWER = {
    "NaN in rise_power": lambda c, a1, y: y["internal_power"][0]["rise_power"][1].__setitem__(2, math.nan),
    "infinite input energy": lambda c, a1, y: a1["internal_power"][0]["fall_power"].__setitem__(0, math.inf),
    "ragged power table": lambda c, a1, y: y["internal_power"][1]["fall_power"][3].pop(),
    "missing fall_power": lambda c, a1, y: y["internal_power"][0].pop("fall_power"),
    "input energies one short": lambda c, a1, y: a1["internal_power"][1]["rise_power"].pop(),
    "energy as text": lambda c, a1, y: a1["internal_power"][1]["rise_power"].__setitem__(1, "0.001"),
    "power related_pin not an input": lambda c, a1, y: y["internal_power"][0].__setitem__("related_pin", "Y"),
    "power related_pin without timing": lambda c, a1, y: y.__setitem__("timing", y["timing"][1:]),
    "power when names its related pin": lambda c, a1, y: y["internal_power"][3].__setitem__("when", "B1&A2"),
    "two power groups on one key": lambda c, a1, y: y["internal_power"].append(copy.deepcopy(y["internal_power"][0])),
    "input power when names its own pin": lambda c, a1, y: a1["internal_power"][0].__setitem__("when", "A1&!B1"),
    "two input power groups share a when": lambda c, a1, y: a1["internal_power"][1].__setitem__("when", "!A2&!B1"),
    "a power table the writer does not write": lambda c, a1, y: y["internal_power"][0].__setitem__(
        "ocv_sigma_rise_power", y["internal_power"][0]["rise_power"]),
    "zero leakage": lambda c, a1, y: c["leakage_power"][2].__setitem__("value", 0.0),
    "negative leakage": lambda c, a1, y: c["leakage_power"][2].__setitem__("value", -0.0004),
    "NaN leakage": lambda c, a1, y: c["leakage_power"][5].__setitem__("value", math.nan),
    "leakage when names no pin": lambda c, a1, y: c["leakage_power"][0].__setitem__("when", "!A1&!A2&!C9"),
    "two leakage states share a when": lambda c, a1, y: c["leakage_power"][1].__setitem__("when", "!A1&!A2&!B1"),
    "leakage without its mean": lambda c, a1, y: c.pop("cell_leakage_power"),
    "a mean without leakage states": lambda c, a1, y: c.pop("leakage_power"),
    "mean just past the states' mean": lambda c, a1, y: c.__setitem__("cell_leakage_power",
                                                                      c["cell_leakage_power"] * (1 + 2e-9)),
    "a leakage key the writer does not write": lambda c, a1, y: c["leakage_power"][0].__setitem__(
        "related_pg_pin", "VPWR"),
}


@pytest.mark.parametrize("name", sorted(GARBLED_POWER))
def test_garbled_power_raises_before_writing(tmp_path, header, name):
    _refused(tmp_path, header, _garble_power(GARBLED_POWER[name]))


def test_mean_within_rounding_is_written(tmp_path, header):
    cells = _garble_power(lambda c, a1, y: c.__setitem__("cell_leakage_power", c["cell_leakage_power"] * (1 + 5e-10)))
    write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), cells, GENERATOR)


# ocv_sigma tables

SIGMA_KINDS = ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall", "ocv_sigma_fall_transition")
SIGMA_KEYS = ("sigma_index_1", "sigma_index_2", *SIGMA_KINDS)
SIGMA_SLEWS_NS = [0.02, 0.1, 0.4, 1.2]
SIGMA_LOADS_PF = [0.001, 0.006, 0.025, 0.07]


def _sigma(arc, k, loads=SIGMA_LOADS_PF):
    # made-up sigmas (ns), unequal across kinds and arcs, with digits past %.10g's reach
    arc.update({"sigma_index_1": SIGMA_SLEWS_NS, "sigma_index_2": loads})
    for n, kind in enumerate(SIGMA_KINDS):
        arc[kind] = [[0.0011 * (n + 1) + 0.0003 * k + 0.002 * i + 0.0004 * j + 1.234567890123e-9
                      for j in range(len(loads))] for i in range(len(SIGMA_SLEWS_NS))]
    return arc


def sigma_cells():
    a21oi, inv = two_cells()
    for k, arc in enumerate(a21oi["pins"][3]["timing"], 1):
        _sigma(arc, k)
    arc = _sigma(inv["pins"][1]["timing"][0], 6, SIGMA_LOADS_PF[:3])
    arc["ocv_sigma_fall_transition"][0][0] = 1e-12   # just inside positive
    return [a21oi, inv]


@pytest.fixture
def with_sigma(tmp_path, header):
    path = tmp_path / "kerrow__tt_025C_1v80.lib"
    return path, write_library(path, header, corner("tt_025C_1v80"), sigma_cells(), GENERATOR)


def test_sigma_tables_read_back_as_given(with_sigma):
    path = with_sigma[0]
    for cell in sigma_cells():
        tables = read_tables(path, cell["name"])
        arcs = cell["pins"][-1]["timing"]
        assert len(tables) == 8 * len(arcs)
        for arc in arcs:
            for kind in SIGMA_KINDS:
                table = tables[("Y", arc["related_pin"], "negative_unate", arc["when"], kind)]
                assert table.index_1 == arc["sigma_index_1"] and table.index_2 == arc["sigma_index_2"]
                assert table.values == [[_printed(v) for v in row] for row in arc[kind]]
    assert read_tables(path, "sky130_fd_sc_hd__inv_1")[
        ("Y", "A", "negative_unate", None, "ocv_sigma_fall_transition")].values[0][0] == 1e-12


def test_sigma_groups_follow_the_nldm_tables_early_and_late(with_sigma):
    cell = parse_liberty(with_sigma[1]).get_group("cell", "sky130_fd_sc_hd__a21oi_1")
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        assert [g.group_name for g in timing.groups] == [
            "cell_rise", "rise_transition", "cell_fall", "fall_transition", *SIGMA_KINDS]
        assert all(text_of(timing.get_group(kind)["sigma_type"]) == "early_and_late" for kind in SIGMA_KINDS)


def test_same_sigma_grid_shares_a_template(with_sigma):
    text = with_sigma[1]
    templates = {text_of(g.args[0]): g for g in parse_liberty(text).get_groups("lu_table_template")}
    assert set(templates) == {"kerrow_del_4x5_1", "kerrow_del_4x4_2", "kerrow_sigma_4x4_1", "kerrow_sigma_4x3_2"}
    for kind in SIGMA_KINDS:
        assert text.count(f'{kind} ("kerrow_sigma_4x4_1")') == 5 and text.count(f'{kind} ("kerrow_sigma_4x3_2")') == 1
    shared = templates["kerrow_sigma_4x4_1"]
    assert text_of(shared["variable_1"]) == "input_net_transition"
    assert text_of(shared["variable_2"]) == "total_output_net_capacitance"
    assert [float(v) for v in text_of(shared["index_2"][0]).split(",")] == SIGMA_LOADS_PF


def test_sigma_grid_beside_a_larger_delay_grid_gets_its_own_template(tmp_path, header):
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
    loads = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.05, 0.1]
    inv = two_cells()[1]
    arc = inv["pins"][1]["timing"][0]
    arc.update({"index_1": slews, "index_2": loads})
    for n, kind in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
        arc[kind] = [[0.01 * (n + 1) + 0.3 * x + 4 * y for y in loads] for x in slews]
    _sigma(arc, 1)
    text = write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), [inv], GENERATOR)
    library = parse_liberty(text)
    templates = {text_of(g.args[0]): g for g in library.get_groups("lu_table_template")}
    assert set(templates) == {"kerrow_del_7x7_1", "kerrow_sigma_4x4_1"}
    assert [float(v) for v in text_of(templates["kerrow_sigma_4x4_1"]["index_1"][0]).split(",")] == SIGMA_SLEWS_NS
    timing = library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "Y").get_group("timing")
    assert text_of(timing.get_group("cell_fall").args[0]) == "kerrow_del_7x7_1"
    assert all(text_of(timing.get_group(kind).args[0]) == "kerrow_sigma_4x4_1" for kind in SIGMA_KINDS)
    tables = read_tables(tmp_path / "x.lib", "sky130_fd_sc_hd__inv_1")
    assert tables[("Y", "A", "negative_unate", None, "cell_fall")].index_1 == slews
    assert tables[("Y", "A", "negative_unate", None, "ocv_sigma_cell_fall")].index_1 == SIGMA_SLEWS_NS


def test_transition_sigma_on_its_own_axes_gets_its_own_template(tmp_path, header):
    cells = sigma_cells()
    arc = cells[1]["pins"][1]["timing"][0]
    slews, loads = [0.02, 0.05, 0.1, 0.4, 1.2], [0.001, 0.003, 0.006, 0.025]
    arc.update({"transition_sigma_index_1": slews, "transition_sigma_index_2": loads})
    for n, kind in enumerate(("ocv_sigma_rise_transition", "ocv_sigma_fall_transition")):
        arc[kind] = [[0.002 * (n + 1) + 0.001 * i + 0.0002 * j for j in range(len(loads))] for i in range(len(slews))]
    text = write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), cells, GENERATOR)
    templates = {text_of(g.args[0]) for g in parse_liberty(text).get_groups("lu_table_template")}
    assert "kerrow_sigma_5x4_3" in templates
    tables = read_tables(tmp_path / "x.lib", "sky130_fd_sc_hd__inv_1")
    key = ("Y", "A", "negative_unate", None)
    assert tables[key + ("ocv_sigma_fall_transition",)].index_1 == slews
    assert tables[key + ("ocv_sigma_rise_transition",)].index_2 == loads
    assert tables[key + ("ocv_sigma_cell_rise",)].index_2 == SIGMA_LOADS_PF[:3]
    assert tables[key + ("ocv_sigma_fall_transition",)].values[4][3] == pytest.approx(0.004 + 0.004 + 0.0006)


def test_a_sigma_grid_equal_to_a_delay_grid_keeps_both_templates(tmp_path, header):
    inv = two_cells()[1]
    arc = inv["pins"][1]["timing"][0]
    _sigma(arc, 1, arc["index_2"])
    arc["sigma_index_1"] = arc["index_1"]
    text = write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), [inv], GENERATOR)
    library = parse_liberty(text)
    names = sorted(text_of(g.args[0]) for g in library.get_groups("lu_table_template"))
    assert len(names) == 2 and names[0].startswith("kerrow_del_") and names[1].startswith("kerrow_sigma_")
    timing = library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "Y").get_group("timing")
    assert text_of(timing.get_group("cell_fall").args[0]) == names[0]
    assert text_of(timing.get_group("ocv_sigma_cell_fall").args[0]) == names[1]


def test_a_transition_table_on_its_own_axes_without_its_pair_raises(tmp_path, header):
    cells = sigma_cells()
    arc = cells[1]["pins"][1]["timing"][0]
    arc.pop("ocv_sigma_rise_transition")
    arc["transition_sigma_index_1"] = [0.02, 0.1]
    with pytest.raises(LibertyWriteError, match="rise and fall pairs"):
        write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), cells, GENERATOR)


@pytest.mark.parametrize("left_out", [("ocv_sigma_rise_transition", "ocv_sigma_fall_transition"),
                                      ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall")])
def test_a_pair_of_sigma_tables_may_be_left_out(tmp_path, header, left_out):
    cells = sigma_cells()
    arc = cells[1]["pins"][1]["timing"][0]
    for kind in left_out:
        arc.pop(kind)
    write_library(tmp_path / "x.lib", header, corner("tt_025C_1v80"), cells, GENERATOR)
    kinds = {key[4] for key in read_tables(tmp_path / "x.lib", "sky130_fd_sc_hd__inv_1")}
    assert not kinds & set(left_out) and set(SIGMA_KINDS) - set(left_out) <= kinds


GARBLED_SIGMA = {
    **{f"no {key}": (lambda t, key=key: t.pop(key)) for key in SIGMA_KEYS},
    "zero sigma": lambda t: t["ocv_sigma_cell_fall"][2].__setitem__(1, 0.0),
    "negative sigma": lambda t: t["ocv_sigma_rise_transition"][0].__setitem__(3, -0.0004),
    "NaN sigma": lambda t: t["ocv_sigma_cell_rise"][1].__setitem__(2, math.nan),
    "infinite sigma": lambda t: t["ocv_sigma_fall_transition"][3].__setitem__(0, math.inf),
    "ragged sigma table": lambda t: t["ocv_sigma_cell_fall"][1].pop(),
    "sigma slews not increasing": lambda t: t.__setitem__("sigma_index_1", [0.02, 0.4, 0.1, 1.2]),
    "sigma load zero": lambda t: t.__setitem__("sigma_index_2", [0.0, 0.006, 0.025, 0.07]),
    "sigma slew negative": lambda t: t.__setitem__("sigma_index_1", [-0.02, 0.1, 0.4, 1.2]),
}


@pytest.mark.parametrize("name", sorted(GARBLED_SIGMA))
def test_garbled_sigma_raises_naming_its_group(tmp_path, header, name):
    cells = sigma_cells()
    GARBLED_SIGMA[name](cells[0]["pins"][3]["timing"][3])
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyWriteError, match=re.escape("sky130_fd_sc_hd__a21oi_1 pin Y timing from B1 when A1&!A2")):
        write_library(path, header, corner("tt_025C_1v80"), cells, GENERATOR)
    assert not list(tmp_path.iterdir())


def test_opensta_reads_sigma_in_pocv_mode_without_warning(tmp_path, with_sigma):
    script = tmp_path / "read_pocv.tcl"
    script.write_text("sta::set_pocv_mode normal\n" + (CASES / "read_liberty.tcl").read_text())
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                    wait_s=60, env={**os.environ, "KERROW_LIB": str(with_sigma[0])})
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "kerrow_cell_count 2" in output, output
