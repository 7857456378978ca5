import itertools
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
LIBRARY_NUMBERS = THRESHOLDS + (
    "slew_derate_from_library", "default_max_transition", "nom_voltage", "nom_temperature", "nom_process",
)
CONDITION_NUMBERS = ("voltage", "process", "temperature")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
FIRST_LOAD_PF = 0.0005  # the lightest load of every delay table

_FIRST_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


class HeaderError(ValueError):
    """A shipped Liberty header lacks, or garbles, a value Kerrow needs."""


def text_of(value):
    """A parsed Liberty word as plain text: quotes dropped, 1ns kept as written."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def header_text(path):
    """The library group up to its first cell, closed with '}' so that it parses alone.

    The kit's files are about 12 MB: liberty-parser takes about 17 s on a whole one and well under a
    second on the header.
    """
    if not Path(path).is_file():
        raise HeaderError(f"{path}: no such file")
    text = Path(path).read_text()
    match = _FIRST_CELL.search(text)
    if not match:
        raise HeaderError(f"{path}: no cell group (not a cell library, or cut short)")
    return text[:match.start()] + "}\n"


def read_header(path):
    """Read the header of one shipped Liberty file.

    Returns a dict: source, library, units (the five unit strings and capacitive_load_unit as
    (number, unit)), the eight input/output/slew thresholds and slew_derate_from_library,
    default_max_transition, nom_voltage/nom_temperature/nom_process, operating_conditions (name,
    voltage, process, temperature, tree_type), voltage_map (name -> V), driver_waveform_name,
    driver_waveform_index_ns (the normalized_driver_waveform's index_1) and delay_template (name,
    slew_points, load_points). A missing or garbled value raises HeaderError naming the file and it.
    """
    try:
        library = parse_liberty(header_text(path))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{path}: header does not parse: {error}") from error
    if library.group_name != "library" or not library.args:
        raise HeaderError(f"{path}: first group is not library (...)")
    header = {"source": str(path), "library": text_of(library.args[0])}
    header["units"] = _units(path, library)
    for name in LIBRARY_NUMBERS:
        header[name] = _number(path, library, name)
    header["operating_conditions"] = _operating_conditions(path, library)
    header["voltage_map"] = _voltage_map(path, library)
    header.update(_driver_waveform(path, library))
    header["delay_template"] = _delay_template(path, library)
    return header


def _one(path, group, name, where="library"):
    values = group.get_attributes(name)
    if not values:
        raise HeaderError(f"{path}: {where} has no {name}")
    if len(values) > 1:
        raise HeaderError(f"{path}: {where} has {len(values)} {name} attributes, expected one")
    return values[0]


def _number(path, group, name, where="library"):
    value = _one(path, group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeaderError(f"{path}: {where} {name} is {value!r}, not a number")
    return float(value)


def _string(path, group, name, where="library"):
    value = _one(path, group, name, where)
    if isinstance(value, list):
        raise HeaderError(f"{path}: {where} {name} is {value!r}, not a string")
    return text_of(value)


def _units(path, library):
    units = {name: _string(path, library, name) for name in UNITS}
    load_unit = _one(path, library, "capacitive_load_unit")
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or not isinstance(load_unit[0], (int, float)) or isinstance(load_unit[1], (int, float))):
        raise HeaderError(f"{path}: capacitive_load_unit is {load_unit!r}, expected (number, unit)")
    units["capacitive_load_unit"] = (float(load_unit[0]), text_of(load_unit[1]))
    return units


def _operating_conditions(path, library):
    groups = library.get_groups("operating_conditions")
    if len(groups) > 1:
        # Several are named; the library's default picks the one its tables were made at.
        chosen = _string(path, library, "default_operating_conditions")
        groups = [g for g in groups if g.args and text_of(g.args[0]) == chosen]
    if len(groups) != 1 or not groups[0].args:
        raise HeaderError(f"{path}: library has no single named operating_conditions group")
    group = groups[0]
    where = f"operating_conditions ({text_of(group.args[0])})"
    conditions = {"name": text_of(group.args[0])}
    for name in CONDITION_NUMBERS:
        conditions[name] = _number(path, group, name, where)
    conditions["tree_type"] = _string(path, group, "tree_type", where)
    return conditions


def _voltage_map(path, library):
    entries = library.get_attributes("voltage_map")
    if not entries:
        raise HeaderError(f"{path}: library has no voltage_map")
    voltages = {}
    for entry in entries:
        if (not isinstance(entry, list) or len(entry) != 2 or isinstance(entry[1], bool)
                or not isinstance(entry[1], (int, float)) or not math.isfinite(entry[1])):
            raise HeaderError(f"{path}: voltage_map {entry!r} is not (name, voltage)")
        name = text_of(entry[0])
        if name in voltages and voltages[name] != float(entry[1]):
            raise HeaderError(f"{path}: voltage_map names {name} twice with different voltages")
        voltages[name] = float(entry[1])
    return voltages


def _numbers(path, text, where):
    """A Liberty number list ("0.01, 0.02, ...") as floats; any unparsed word raises."""
    words = [w.strip() for w in text_of(text).replace("\\\n", "").split(",")]
    try:
        values = [float(w) for w in words]
    except ValueError as error:
        raise HeaderError(f"{path}: {where}: {text!r} is not a list of numbers") from error
    if not values or not all(math.isfinite(v) for v in values):
        raise HeaderError(f"{path}: {where}: {text!r} is not a list of finite numbers")
    return values


def _index(path, group, name, where):
    value = _one(path, group, name, where)
    if not isinstance(value, list) or len(value) != 1:
        raise HeaderError(f"{path}: {where} {name} is {value!r}, expected one quoted list")
    return _numbers(path, value[0], f"{where} {name}")


def _driver_waveform(path, library):
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise HeaderError(f"{path}: library has {len(groups)} normalized_driver_waveform groups, expected one")
    where = "normalized_driver_waveform"
    slews_ns = _index(path, groups[0], "index_1", where)
    if any(s <= 0 for s in slews_ns) or any(b <= a for a, b in zip(slews_ns, slews_ns[1:])):
        raise HeaderError(f"{path}: {where} index_1 is not positive and increasing: {slews_ns}")
    return {"driver_waveform_name": _string(path, groups[0], "driver_waveform_name", where),
            "driver_waveform_index_ns": slews_ns}


def _delay_template(path, library):
    found = []
    for group in library.get_groups("lu_table_template"):
        variables = [text_of(v) for v in (group.get_attributes("variable_1") + group.get_attributes("variable_2"))]
        if sorted(variables) == sorted([SLEW_VARIABLE, LOAD_VARIABLE]) and not group.get_attributes("variable_3"):
            found.append((group, variables))
    if len(found) != 1:
        names = [text_of(g.args[0]) for g, _ in found]
        raise HeaderError(f"{path}: expected one lu_table_template of {SLEW_VARIABLE} and {LOAD_VARIABLE}, "
                          f"found {names}")
    group, variables = found[0]
    where = f"lu_table_template ({text_of(group.args[0])})"
    counts = [len(_index(path, group, "index_1", where)), len(_index(path, group, "index_2", where))]
    slew_axis = variables.index(SLEW_VARIABLE)
    return {"name": text_of(group.args[0]), "slew_points": counts[slew_axis], "load_points": counts[1 - slew_axis]}


def slew_index(header):
    """The delay template's count of input slews (ns), chosen from the driver waveform index.

    The first slew is kept. Of the subsets that reach default_max_transition (or the index's last
    slew, where none does), the one most nearly geometric wins: least spread of its log gaps over
    their mean, equal to 1e-4 (the index is written to seven digits). A tie goes to the subset whose last slew lies nearest
    default_max_transition, then to the lower slews. The ff header's index merges the tt series (to
    1.5 ns) and the ss series (to 5 ns): both are geometric, and the tie gives the tt one.
    """
    slews_ns = list(header["driver_waveform_index_ns"])
    count = header["delay_template"]["slew_points"]
    _check_increasing(slews_ns, "driver waveform index")
    if count < 2 or len(slews_ns) < count:
        raise HeaderError(f"{header.get('source', 'header')}: driver waveform index has {len(slews_ns)} slews, "
                          f"the delay template needs {count}")
    limit = header.get("default_max_transition")
    if limit is None or not math.isfinite(limit) or limit <= 0:
        raise HeaderError(f"{header.get('source', 'header')}: default_max_transition {limit!r} is not a slew")
    reach = min([s for s in slews_ns if s >= limit] or [slews_ns[-1]])
    best = None
    for rest in itertools.combinations(slews_ns[1:], count - 1):
        if rest[-1] < reach:
            continue
        chosen = [slews_ns[0], *rest]
        gaps = [math.log(b / a) for a, b in zip(chosen, chosen[1:])]
        mean = sum(gaps) / len(gaps)
        spread = math.sqrt(sum((g - mean) ** 2 for g in gaps) / len(gaps)) / mean
        key = (round(spread, 4), abs(math.log(chosen[-1] / limit)), chosen)
        if best is None or key < best:
            best = key
    return best[2]


def load_index(max_capacitance_pf, count, first_pf=FIRST_LOAD_PF):
    """count loads (pF), geometric from first_pf to the cell's own max_capacitance."""
    if not (math.isfinite(first_pf) and math.isfinite(max_capacitance_pf)
            and 0 < first_pf < max_capacitance_pf):
        raise HeaderError(f"load axis needs 0 < first load {first_pf} pF "
                          f"< max_capacitance {max_capacitance_pf} pF")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise HeaderError(f"load axis needs at least 2 points, got {count!r}")
    ratio = max_capacitance_pf / first_pf
    loads_pf = [first_pf * ratio ** (k / (count - 1)) for k in range(count)]
    loads_pf[-1] = max_capacitance_pf  # exact, not a rounded power
    return loads_pf


def _check_increasing(values, what):
    if not values or not all(math.isfinite(v) and v > 0 for v in values):
        raise HeaderError(f"{what} is not all positive finite numbers: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise HeaderError(f"{what} is not increasing: {values}")
