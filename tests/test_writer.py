"""liberty/writer.py and reader.py: a two-cell library round-trips, OpenSTA and Yosys read it, garbage raises."""
import copy
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kerrow import kit
from kerrow.corners import corner
from kerrow.liberty.header import read_header, text_of
from kerrow.liberty.reader import LibertyReadError, read_tables
from kerrow.liberty.writer import LibertyWriteError, write_library

CASES = Path(__file__).parent / "cases" / "liberty"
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
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                         capture_output=True, text=True, timeout=60,
                         env={**os.environ, "KERROW_LIB": str(written[0])})
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "kerrow_cell_count 2" in output, output
    assert set(re.findall(r"kerrow_cell (\S+)", output)) == {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"}


def test_opensta_check_sees_a_warning(tmp_path, written):
    # The check above can fail: a when naming no port draws OpenSTA's warning.
    bad = tmp_path / "bad.lib"
    bad.write_text(written[1].replace('when : "A1&!A2"', 'when : "Q9"'))
    run = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                         capture_output=True, text=True, timeout=60, env={**os.environ, "KERROW_LIB": str(bad)})
    assert "Warning" in run.stdout + run.stderr


def test_yosys_reads_it(written):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {written[0]}"], capture_output=True, text=True,
                         timeout=60, env={**os.environ, "TMPDIR": "/tmp"})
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
    "a table the writer does not write": lambda c, y, t: t.__setitem__("ocv_sigma_cell_rise", t["cell_rise"]),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_cell_raises_before_writing(tmp_path, header, name):
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyWriteError):
        write_library(path, header, corner("tt_025C_1v80"), _garble(GARBLED[name]), GENERATOR)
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
