import math
import re
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.corners import CORNERS
from kerrow.liberty.header import (THRESHOLDS, HeaderError, header_text, load_index, read_header,
                                   slew_index)

CASE = Path(__file__).parent / "cases" / "liberty" / "header_case.lib"


@pytest.fixture(scope="module")
def headers():
    return {name: read_header(kit.liberty_file(c.header)) for name, c in CORNERS.items()}


def _regex_number(text, name):
    """The same attribute read by a plain regex, apart from liberty-parser."""
    return float(re.search(rf"^\s*{name}\s*:\s*([-0-9.eE+]+)\s*;", text, re.M).group(1))


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_kit_header_matches_corner_and_text(headers, name):
    corner, header = CORNERS[name], headers[name]
    text = header_text(kit.liberty_file(corner.header))
    assert header["library"].endswith(corner.header)
    conditions = header["operating_conditions"]
    assert conditions["name"] == corner.header
    assert conditions["voltage"] == header["nom_voltage"] == corner.vdd
    assert conditions["temperature"] == header["nom_temperature"] == corner.temp
    assert header["units"]["time_unit"] == "1ns" and header["units"]["capacitive_load_unit"] == (1.0, "pf")
    for attribute in THRESHOLDS + ("slew_derate_from_library", "default_max_transition"):
        assert header[attribute] == _regex_number(text, attribute), attribute
    index_text = re.search(r"normalized_driver_waveform.*?index_1\(\"([^\"]+)\"", text, re.S).group(1)
    assert header["driver_waveform_index_ns"] == [float(w) for w in index_text.split(",")]
    assert header["driver_waveform_name"] == "ramp"
    assert header["delay_template"]["slew_points"] == header["delay_template"]["load_points"] == 7
    assert header["voltage_map"]["VPWR"] == corner.vdd and header["voltage_map"]["VGND"] == 0.0


def _log_gaps(slews):
    return [math.log(b / a) for a, b in zip(slews, slews[1:])]


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_slew_index_drops_the_one_point_off_the_geometric_series(headers, name):
    waveform = headers[name]["driver_waveform_index_ns"]
    slews = slew_index(headers[name])
    assert len(slews) == 7 == len(waveform) - 1
    assert set(slews) <= set(waveform) and slews[0] == waveform[0] and slews[-1] == waveform[-1]
    gaps = _log_gaps(slews)
    assert max(gaps) / min(gaps) < 1.0001  # what is left is evenly spaced in log(slew)


def test_slew_index_ff_takes_the_series_that_ends_at_max_transition(headers):
    # ff's index merges the tt series (to 1.5 ns) and the ss series (to 5 ns), with near-equal pairs.
    header = headers["ff_n40C_1v95"]
    slews = slew_index(header)
    assert len(slews) == 7 and set(slews) <= set(header["driver_waveform_index_ns"])
    assert slews[0] == 0.01 and slews[-1] == header["default_max_transition"] == 1.5
    gaps = _log_gaps(slews)
    assert max(gaps) / min(gaps) < 1.0001


def _index(slews, count, max_transition=None):
    return {"source": "hand", "driver_waveform_index_ns": slews, "delay_template": {"slew_points": count},
            "default_max_transition": slews[-1] if max_transition is None else max_transition}


def test_slew_index_hand_spare_point_low_and_high():
    # The spare point sits in the lower half in one index and in the upper half in its mirror (16/x).
    assert slew_index(_index([1, 2, 3, 4, 8, 16], 5)) == [1, 2, 4, 8, 16]
    assert slew_index(_index([1, 2, 4, 16 / 3, 8, 16], 5)) == [1, 2, 4, 8, 16]


def test_slew_index_keeps_the_least_spread_not_neighbours_closest():
    # log gaps 2, .3, .3, 2, .04, 2.5: dropping the point at log 4.6 leaves the least spread
    # (0.657 of the mean gap against 0.659 for dropping 4.64), though 2.3 has the closer neighbours.
    logs = (0, 2, 2.3, 2.6, 4.6, 4.64, 7.14)
    kept = slew_index(_index([math.exp(v) for v in logs], 6))
    assert [round(math.log(s), 6) for s in kept] == [0, 2, 2.3, 2.6, 4.64, 7.14]


def test_slew_index_reaches_max_transition():
    # [1, 2, 4] is geometric but stops short of 8; of those that reach it, [1, 2, 8] and [1, 4, 8]
    # spread alike, and the tie goes to the lower slews.
    assert slew_index(_index([1, 2, 4, 8], 3, max_transition=8)) == [1, 2, 8]
    assert slew_index(_index([1, 2, 4, 8], 3, max_transition=3)) == [1, 2, 4]


def test_slew_index_tie_goes_to_the_end_nearest_max_transition():
    # two geometric series, ratio 2 to 16 and ratio 3 to 81: each side of the limit in turn
    index = sorted({1, 2, 4, 8, 16, 3, 9, 27, 81})
    assert slew_index(_index(index, 5, max_transition=16)) == [1, 2, 4, 8, 16]
    assert slew_index(_index(index, 5, max_transition=60)) == [1, 3, 9, 27, 81]


def test_slew_index_limits():
    assert slew_index(_index([1, 2, 3, 4, 8], 5)) == [1, 2, 3, 4, 8]  # already the template's count
    with pytest.raises(HeaderError, match="needs 6"):
        slew_index(_index([1, 2, 3, 4, 8], 6))
    with pytest.raises(HeaderError, match="not increasing"):
        slew_index(_index([1, 3, 2, 4, 8], 4))
    with pytest.raises(HeaderError, match="positive"):
        slew_index(_index([0, 1, 2, 4, 8], 4))
    with pytest.raises(HeaderError, match="default_max_transition"):
        slew_index(_index([1, 2, 4, 8], 3, max_transition=float("nan")))


def test_load_index_geometric_to_max_capacitance():
    loads = load_index(0.0741, 7)
    assert len(loads) == 7 and loads[0] == 0.0005 and loads[-1] == 0.0741
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert max(ratios) / min(ratios) < 1 + 1e-12


def test_load_index_limits():
    assert load_index(0.0005001, 2) == [0.0005, 0.0005001]
    with pytest.raises(HeaderError):
        load_index(0.0005, 7)  # max_capacitance not above the first load
    with pytest.raises(HeaderError):
        load_index(0.05, 1)
    with pytest.raises(HeaderError):
        load_index(float("nan"), 7)


def test_hand_header_reads_only_before_the_first_cell():
    header = read_header(CASE)  # its cell group is garbled and must never be parsed
    assert header["library"] == "hand_lib_tt"
    assert header["slew_lower_threshold_pct_rise"] == 10.0 and header["slew_upper_threshold_pct_fall"] == 70.0
    assert header["input_threshold_pct_rise"] == 55.0 and header["input_threshold_pct_fall"] == 45.0
    assert header["slew_derate_from_library"] == 0.5 and header["default_max_transition"] == 2.25
    assert header["operating_conditions"] == {"name": "hand_tt", "voltage": 1.7, "process": 1.0,
                                              "temperature": 30.0, "tree_type": "balanced_tree"}
    assert header["voltage_map"] == {"VPWR": 1.7, "VGND": 0.0}
    assert header["delay_template"] == {"name": "hand_del_5_4", "slew_points": 5, "load_points": 4}
    assert header["driver_waveform_index_ns"] == [0.02, 0.05, 0.1, 0.2, 0.4, 0.9]


REQUIRED_LINES = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                  "capacitive_load_unit", *THRESHOLDS, "slew_derate_from_library", "default_max_transition",
                  "nom_voltage", "nom_temperature", "nom_process", "voltage_map", "temperature", "tree_type",
                  "driver_waveform_name"]


@pytest.mark.parametrize("attribute", REQUIRED_LINES)
def test_missing_attribute_names_file_and_attribute(tmp_path, attribute):
    text = CASE.read_text()
    cut = re.sub(rf"^\s*{attribute}\s*[:(].*\n", "", text, flags=re.M)
    assert cut != text
    path = tmp_path / "cut.lib"
    path.write_text(cut)
    with pytest.raises(HeaderError, match=rf"{re.escape(str(path))}.*{attribute}"):
        read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ('index_1("0.0200000000, 0.05', 'index_1("0.0200000000, abc', "not a list of numbers"),
    ('index_1("0.0200000000, 0.05', 'index_1("0.0600000000, 0.05', "not positive and increasing"),
    ('"total_output_net_capacitance"', '"output_net_length"', "one lu_table_template"),
    ('normalized_driver_waveform ("driver', 'other_waveform ("driver', "normalized_driver_waveform"),
    ('cell ("hand_cell")', 'group ("hand_cell")', "no cell group"),
    ("temperature : 30.000000000;\n        tree", "temperature : warm;\n        tree", "not a number"),
])
def test_garbled_header_raises(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HeaderError, match=message):
        read_header(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(HeaderError, match="no such file"):
        read_header(tmp_path / "nokit.lib")
