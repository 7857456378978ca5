import math
import numbers
import os
import re
from pathlib import Path

from kerrow.liberty.header import THRESHOLDS
from kerrow.liberty.table import Table, TableError

NUMBER = "%.10g"  # one precision for every number in the file
NLDM_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_KINDS = ("rise_transition", "fall_transition")
SIGMA_KINDS = ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall", "ocv_sigma_fall_transition")
# each kind of sigma table on its own axes; the transition tables fall back to the delay's
SIGMA_AXES = {"ocv_sigma_cell_rise": ("sigma_index_1", "sigma_index_2"),
              "ocv_sigma_cell_fall": ("sigma_index_1", "sigma_index_2"),
              "ocv_sigma_rise_transition": ("transition_sigma_index_1", "transition_sigma_index_2"),
              "ocv_sigma_fall_transition": ("transition_sigma_index_1", "transition_sigma_index_2")}
SIGMA_KEYS = {*(name for axes in SIGMA_AXES.values() for name in axes), *SIGMA_KINDS}
SIGMA_PAIRS = {"ocv_sigma_cell_rise": "ocv_sigma_cell_fall", "ocv_sigma_cell_fall": "ocv_sigma_cell_rise",
               "ocv_sigma_rise_transition": "ocv_sigma_fall_transition",
               "ocv_sigma_fall_transition": "ocv_sigma_rise_transition"}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
POWER_TYPES = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
WELL_OF = {"primary_power": "nwell", "primary_ground": "pwell"}
# the cells' tables and capacitances are in ns and pF, voltages in V, energies in pJ (what OpenSTA
# takes for internal_power: capacitive_load_unit times voltage_unit squared); a header in other units
# would relabel them, so the writer takes only these.
EXPECTED_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "pf")}

# keys the writer knows how to write; any other key raises, so that a value handed in (a skewness
# table, say) is never dropped from the file without a word.
CELL_KEYS = {"name", "area", "pg_pins", "related_bias_pin", "pins", "leakage_power", "cell_leakage_power"}
INPUT_KEYS = {"name", "direction", "capacitance", "rise_capacitance", "fall_capacitance", "internal_power"}
OUTPUT_KEYS = {"name", "direction", "capacitance", "function", "max_capacitance", "internal_power", "timing"}
ARC_KEYS = {"related_pin", "timing_sense", "when", "index_1", "index_2", *NLDM_KINDS, *SIGMA_KEYS}
LEAKAGE_KEYS = {"when", "value"}
POWER_KINDS = ("rise_power", "fall_power")
OUTPUT_POWER_KEYS = {"related_pin", "when", "index_1", "index_2", *POWER_KINDS}
INPUT_POWER_KEYS = {"when", "index_1", *POWER_KINDS}
# cell_leakage_power is the states' mean; this much relative difference is left to rounding
MEAN_SHARE = 1e-9

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_EXPRESSION = re.compile(r"^[A-Za-z0-9_!&|^*+'() ]+$")


class LibertyWriteError(ValueError):
    """A cell, header or corner value the writer will not put into Liberty."""


def write_library(path, header, corner, cells, generator_line):
    """Write Liberty for `cells` at `corner` to path and return the text.

    header is read_header's dict, corner a kerrow.corners.Corner, generator_line the comment that
    names the generator, the run and the commit. Nothing is written unless every cell checks out.
    """
    text = library_text(header, corner, cells, generator_line)
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return text


def library_text(header, corner, cells, generator_line):
    _check_units(header)
    if not isinstance(generator_line, str) or not generator_line.strip() or "\n" in generator_line \
            or "*/" in generator_line:
        raise LibertyWriteError(f"generator_line must be one non-empty line without '*/': {generator_line!r}")
    if not cells:
        raise LibertyWriteError("no cells to write")
    checked = [_check_cell(cell) for cell in cells]
    names = [cell["name"] for cell in checked]
    if len(set(names)) != len(names):
        raise LibertyWriteError(f"a cell name appears twice: {names}")
    templates = _templates(checked)
    sigma_templates = _sigma_templates(checked)
    power_templates = _power_templates(checked)
    lines = [f"/* {generator_line.strip()} */", f"library ({_q('kerrow__' + corner.name)}) {{"]
    lines += _indent(_library_attributes(header, corner, checked))
    for (index_1, index_2), name in list(templates.items()) + list(sigma_templates.items()):
        lines += _indent(_template_lines(name, index_1, index_2))
    for grid, name in power_templates.items():
        lines += _indent(_power_template_lines(name, grid))
    for cell in checked:
        lines += _indent(_cell_lines(cell, templates, sigma_templates, power_templates))
    lines.append("}")
    return "\n".join(lines) + "\n"


def _check_units(header):
    units = header.get("units")
    if not isinstance(units, dict):
        raise LibertyWriteError("header has no units")
    for name, expected in EXPECTED_UNITS.items():
        found = units.get(name)
        if name == "capacitive_load_unit" and isinstance(found, (tuple, list)) and len(found) == 2 \
                and _finite(found[0]):
            found = (float(found[0]), str(found[1]).lower())
        if found != expected:
            raise LibertyWriteError(f"header {header.get('source', '')}: {name} is {found!r}; "
                                    f"the cells' values are in {expected!r}")


# checks: every cell whole, before any text

def _check_cell(cell):
    name = _need(cell, "name", "cell")
    where = f"cell {name}"
    if not isinstance(name, str) or not _NAME.match(name):
        raise LibertyWriteError(f"{where}: not a Liberty cell name")
    _known(cell, CELL_KEYS, where)
    _positive(_need(cell, "area", where), f"{where} area")
    pg_pins = _check_pg_pins(cell, where)
    pins = _need(cell, "pins", where)
    if not pins:
        raise LibertyWriteError(f"{where}: no pins")
    pin_names = [_need(pin, "name", f"{where} pin") for pin in pins]
    for pin_name in pin_names:
        if not isinstance(pin_name, str) or not _NAME.match(pin_name):
            raise LibertyWriteError(f"{where}: pin name {pin_name!r} is not a Liberty name")
    if len(set(pin_names)) != len(pin_names) or set(pin_names) & set(pg_pins):
        raise LibertyWriteError(f"{where}: pin names repeat or clash with pg_pins: {pin_names}")
    inputs = {pin["name"] for pin in pins if pin.get("direction") == "input"}
    checked_pins = [_check_pin(pin, f"{where} pin {pin['name']}", inputs) for pin in pins]
    return {**cell, "pg_pins": pg_pins, "pins": checked_pins, "leakage_power": _check_leakage(cell, where, inputs)}


def _check_leakage(cell, where, inputs):
    """The states' leakage groups; cell_leakage_power comes with them and is their mean."""
    groups = cell.get("leakage_power")
    mean = cell.get("cell_leakage_power")
    if groups is None and mean is None:
        return []
    if not groups or mean is None:
        raise LibertyWriteError(f"{where}: leakage_power groups and cell_leakage_power come together")
    for group in groups:
        _known(group, LEAKAGE_KEYS, f"{where} leakage_power")
        when = _need(group, "when", f"{where} leakage_power")
        _check_expression(when, inputs, f"{where} leakage_power when")
        _positive(_need(group, "value", f"{where} leakage_power when {when}"), f"{where} leakage_power when {when}")
    whens = [group["when"] for group in groups]
    if len(set(whens)) != len(whens):
        raise LibertyWriteError(f"{where}: two leakage_power groups share a when: {whens}")
    _positive(mean, f"{where} cell_leakage_power")
    states_mean = sum(group["value"] for group in groups) / len(groups)
    if abs(mean - states_mean) > MEAN_SHARE * states_mean:
        raise LibertyWriteError(f"{where}: cell_leakage_power {mean!r} is not the states' mean {states_mean!r}")
    return [dict(group) for group in groups]


def _check_pg_pins(cell, where):
    pg_pins = _need(cell, "pg_pins", where)
    if not isinstance(pg_pins, dict):
        raise LibertyWriteError(f"{where}: pg_pins is not a name -> pg_type map")
    for pg_name, pg_type in pg_pins.items():
        if not isinstance(pg_name, str) or not _NAME.match(pg_name):
            raise LibertyWriteError(f"{where}: pg_pin name {pg_name!r} is not a Liberty name")
        if pg_type not in POWER_TYPES + GROUND_TYPES:
            raise LibertyWriteError(f"{where}: pg_pin {pg_name} has pg_type {pg_type!r}")
    for primary in WELL_OF:
        found = [n for n, t in pg_pins.items() if t == primary]
        if len(found) != 1:
            raise LibertyWriteError(f"{where}: expected one {primary} pg_pin, found {found}")
    for rail, well in (cell.get("related_bias_pin") or {}).items():
        if pg_pins.get(rail) not in WELL_OF or pg_pins.get(well) != WELL_OF[pg_pins[rail]]:
            raise LibertyWriteError(f"{where}: related_bias_pin {rail} -> {well} does not join a rail to its well")
    return dict(pg_pins)


def _check_pin(pin, where, inputs):
    direction = _need(pin, "direction", where)
    _known(pin, INPUT_KEYS if direction == "input" else OUTPUT_KEYS, where)
    if direction == "input":
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _positive(_need(pin, name, where), f"{where} {name}")
        power = [_check_input_power(group, where, inputs - {pin["name"]}) for group in pin.get("internal_power", [])]
        _unique([group["when"] for group in power], f"{where}: two internal_power groups share a when")
        return {**pin, "internal_power": power}
    if direction != "output":
        raise LibertyWriteError(f"{where}: direction {direction!r} (input or output only)")
    _check_expression(_need(pin, "function", where), inputs, f"{where} function")
    _positive(_need(pin, "max_capacitance", where), f"{where} max_capacitance")
    if pin.get("capacitance") is not None:
        _positive(pin["capacitance"], f"{where} capacitance")
    timing = _need(pin, "timing", where)
    arcs = [_check_arc(arc, where, inputs) for arc in timing]
    keys = [(a["related_pin"], a["timing_sense"], a["when"]) for a in arcs]
    if len(set(keys)) != len(keys):
        raise LibertyWriteError(f"{where}: two timing groups share related_pin, timing_sense and when: {keys}")
    related = {a["related_pin"] for a in arcs}
    power = [_check_output_power(group, where, inputs, related) for group in pin.get("internal_power", [])]
    _unique([(group["related_pin"], group["when"]) for group in power],
            f"{where}: two internal_power groups share related_pin and when")
    return {**pin, "timing": arcs, "internal_power": power}


def _check_output_power(group, pin_where, inputs, related_pins):
    """One internal_power group of an output: energies (pJ) on input transition and load."""
    related = _need(group, "related_pin", f"{pin_where} internal_power")
    where = f"{pin_where} internal_power from {related}"
    _known(group, OUTPUT_POWER_KEYS, where)
    if related not in related_pins:
        raise LibertyWriteError(f"{where}: no timing group of this pin has that related_pin")
    when = _power_when(group, where, inputs - {related})
    tables = {kind: _power_table(group, kind, where, two_axes=True) for kind in POWER_KINDS}
    return {"related_pin": related, "when": when, "tables": tables, "grid": _grid(tables)}


def _check_input_power(group, pin_where, side_pins):
    """One internal_power group of an input: energies (pJ) on its own transition alone."""
    where = f"{pin_where} internal_power"
    _known(group, INPUT_POWER_KEYS, where)
    when = _power_when(group, where, side_pins)
    tables = {kind: _power_table(group, kind, where, two_axes=False) for kind in POWER_KINDS}
    return {"when": when, "tables": tables, "grid": _grid(tables)}


def _power_when(group, where, names):
    when = _need(group, "when", where, allow_none=True)
    if when is not None:
        _check_expression(when, names, f"{where} when")
    return when


def _power_table(group, kind, where, two_axes):
    index_2 = _need(group, "index_2", where) if two_axes else None
    try:
        table = Table(_need(group, "index_1", where), index_2, _need(group, kind, where))
    except TableError as error:
        raise LibertyWriteError(f"{where} {kind}: {error}") from error
    if min(table.index_1) <= 0 or (two_axes and min(table.index_2) <= 0):
        raise LibertyWriteError(f"{where} {kind}: transitions and loads must be positive")
    return table


def _grid(tables):
    rise = tables["rise_power"]
    return (tuple(rise.index_1),) + ((tuple(rise.index_2),) if rise.index_2 is not None else ())


def _unique(keys, message):
    if len(set(keys)) != len(keys):
        raise LibertyWriteError(f"{message}: {keys}")


def _check_arc(arc, pin_where, inputs):
    related = _need(arc, "related_pin", f"{pin_where} timing")
    where = f"{pin_where} timing from {related}"
    _known(arc, ARC_KEYS, where)
    if related not in inputs:
        raise LibertyWriteError(f"{where}: related_pin is not an input of the cell")
    sense = _need(arc, "timing_sense", where)
    if sense not in TIMING_SENSES:
        raise LibertyWriteError(f"{where}: timing_sense {sense!r}")
    when = _need(arc, "when", where, allow_none=True)
    if when is not None:
        where = f"{where} when {when}"
        _check_expression(when, inputs - {related}, f"{where}")
    index_1 = _need(arc, "index_1", where)
    index_2 = _need(arc, "index_2", where)
    tables = {}
    for kind in NLDM_KINDS:
        try:
            table = Table(index_1, index_2, _need(arc, kind, where))
        except TableError as error:
            raise LibertyWriteError(f"{where} {kind}: {error}") from error
        if min(table.index_1) <= 0 or min(table.index_2) <= 0:
            raise LibertyWriteError(f"{where} {kind}: slews and loads must be positive")
        if kind in TRANSITION_KINDS and min(min(row) for row in table.values) <= 0:
            raise LibertyWriteError(f"{where} {kind}: a transition is not positive")
        tables[kind] = table
    sigma = _check_sigma(arc, where)
    return {"related_pin": related, "timing_sense": sense, "when": when, "tables": tables,
            "grid": (tuple(tables["cell_rise"].index_1), tuple(tables["cell_rise"].index_2)),
            "sigma": sigma}


def _sigma_axes(arc, kind):
    """The slew and load axes' keys of one kind of sigma table in a group."""
    slews, loads = SIGMA_AXES[kind]
    if arc.get(slews) is None and arc.get(loads) is None:
        return SIGMA_AXES["ocv_sigma_cell_rise"]
    return slews, loads


def _check_sigma(arc, where):
    """The ocv_sigma tables (ns) on their own slew and load axes, or {} for a group without them. They
    come in rise and fall pairs, delay and transition, each pair with both its axes."""
    given = {key for key in SIGMA_KEYS if arc.get(key) is not None}
    if not given:
        return {}
    kinds = [kind for kind in SIGMA_KINDS if kind in given]
    missing = [name for kind in kinds for name in _sigma_axes(arc, kind) if name not in given]
    missing += [other for kind, other in SIGMA_PAIRS.items() if kind in given and other not in given]
    if missing or not kinds:
        raise LibertyWriteError(f"{where}: the sigma tables come in rise and fall pairs with both axes; "
                                f"missing {sorted(set(missing)) or 'every table'}")
    sigma = {}
    for kind in kinds:
        slews, loads = _sigma_axes(arc, kind)
        try:
            table = Table(arc[slews], arc[loads], arc[kind])
        except TableError as error:
            raise LibertyWriteError(f"{where} {kind} on {slews} and {loads}: {error}") from error
        if min(table.index_1) <= 0 or min(table.index_2) <= 0:
            raise LibertyWriteError(f"{where}: {slews} (slews) and {loads} (loads) must be positive")
        least = min(min(row) for row in table.values)
        if least <= 0:
            raise LibertyWriteError(f"{where} {kind}: a sigma of {least!r} ns is not positive")
        sigma[kind] = table
    return sigma


def _grid_of(table):
    return (tuple(table.index_1), tuple(table.index_2))


def _check_expression(text, names, where):
    if not isinstance(text, str) or not text.strip() or not _EXPRESSION.match(text):
        raise LibertyWriteError(f"{where}: {text!r} is not a Liberty boolean expression")
    unknown = set(_WORD.findall(text)) - set(names)
    if unknown:
        raise LibertyWriteError(f"{where}: {text!r} names {sorted(unknown)}, not among {sorted(names)}")


def _need(mapping, key, where, allow_none=False):
    if not isinstance(mapping, dict) or key not in mapping or (mapping[key] is None and not allow_none):
        raise LibertyWriteError(f"{where}: no {key}")
    return mapping[key]


def _known(mapping, keys, where):
    unknown = set(mapping) - keys
    if unknown:
        raise LibertyWriteError(f"{where}: the writer does not write {sorted(unknown)}")


def _positive(value, where):
    if not _finite(value) or value <= 0:
        raise LibertyWriteError(f"{where} is {value!r}, not a positive number")


# text

def _num(value):
    if not _finite(value):
        raise LibertyWriteError(f"{value!r} is not a finite number")
    return NUMBER % float(value)


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _q(text):
    text = str(text)
    if '"' in text or "\n" in text:
        raise LibertyWriteError(f"{text!r} cannot be quoted in Liberty")
    return f'"{text}"'


def _indent(lines):
    return ["    " + line for line in lines]


def _library_attributes(header, corner, cells):
    units = header["units"]
    load_number, load_unit = units["capacitive_load_unit"]
    # internal_power takes half the load's C vdd^2 off each output edge, as the kit's own libraries
    # declare with this attribute of their own
    lines = ['technology ("cmos");', 'delay_model : "table_lookup";',
             "define (switching_power_split_model, library, string);", 'switching_power_split_model : "true";']
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f"{name} : {_q(_need(units, name, 'header units'))};")
    lines.append(f"capacitive_load_unit ({_num(load_number)}, {_q(load_unit)});")
    for name in THRESHOLDS + ("slew_derate_from_library", "default_max_transition"):
        lines.append(f"{name} : {_num(_need(header, name, 'header'))};")
    lines += [f"nom_process : {_num(1.0)};", f"nom_temperature : {_num(corner.temp)};",
              f"nom_voltage : {_num(corner.vdd)};"]
    lines += [f"operating_conditions ({_q(corner.name)}) {{"]
    lines += _indent([f"process : {_num(1.0)};", f"temperature : {_num(corner.temp)};",
                      f"voltage : {_num(corner.vdd)};", 'tree_type : "balanced_tree";'])
    lines += ["}", f"default_operating_conditions : {_q(corner.name)};"]
    for name, volts in _voltage_map(cells, corner).items():
        lines.append(f"voltage_map ({_q(name)}, {_num(volts)});")
    return lines


def _voltage_map(cells, corner):
    """Each power or nwell pg pin at vdd, each ground or pwell pg pin at 0, by pg_type."""
    volts = {}
    for cell in cells:
        for name, pg_type in cell["pg_pins"].items():
            level = corner.vdd if pg_type in POWER_TYPES else 0.0
            if volts.setdefault(name, level) != level:
                raise LibertyWriteError(f"pg_pin {name} is a supply in one cell and a ground in another")
    return volts


def _templates(cells):
    names = {}
    for cell in cells:
        for pin in cell["pins"]:
            for arc in pin.get("timing", []):
                if arc["grid"] not in names:
                    n1, n2 = len(arc["grid"][0]), len(arc["grid"][1])
                    names[arc["grid"]] = f"kerrow_del_{n1}x{n2}_{len(names) + 1}"
    return names


def _sigma_templates(cells):
    """One lu_table_template a sigma grid, named apart from the delay grids even where they match."""
    names = {}
    for cell in cells:
        for pin in cell["pins"]:
            for arc in pin.get("timing", []):
                for table in arc["sigma"].values():
                    grid = _grid_of(table)
                    if grid not in names:
                        names[grid] = f"kerrow_sigma_{len(grid[0])}x{len(grid[1])}_{len(names) + 1}"
    return names


def _power_templates(cells):
    """One power_lut_template a grid: input transition alone (input pins), or with load (outputs)."""
    names = {}
    for cell in cells:
        for pin in cell["pins"]:
            for group in pin["internal_power"]:
                if group["grid"] not in names:
                    size = "x".join(str(len(axis)) for axis in group["grid"])
                    names[group["grid"]] = f"kerrow_pwr_{size}_{len(names) + 1}"
    return names


def _power_template_lines(name, grid):
    lines = [f"power_lut_template ({_q(name)}) {{", '    variable_1 : "input_transition_time";']
    if len(grid) == 2:
        lines.append('    variable_2 : "total_output_net_capacitance";')
    lines += [f"    index_{k} ({_list(axis)});" for k, axis in enumerate(grid, 1)]
    return lines + ["}"]


def _template_lines(name, index_1, index_2):
    return [f"lu_table_template ({_q(name)}) {{",
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "total_output_net_capacitance";',
            f"    index_1 ({_list(index_1)});",
            f"    index_2 ({_list(index_2)});",
            "}"]


def _list(values):
    return _q(", ".join(_num(v) for v in values))


def _cell_lines(cell, templates, sigma_templates, power_templates):
    power = next(n for n, t in cell["pg_pins"].items() if t == "primary_power")
    ground = next(n for n, t in cell["pg_pins"].items() if t == "primary_ground")
    bias = cell.get("related_bias_pin") or {}
    lines = [f"cell ({_q(cell['name'])}) {{", f"    area : {_num(cell['area'])};"]
    if cell["leakage_power"]:
        lines.append(f"    cell_leakage_power : {_num(cell['cell_leakage_power'])};")
    for group in cell["leakage_power"]:
        lines += _indent(["leakage_power () {", f"    value : {_num(group['value'])};",
                          f"    when : {_q(group['when'])};", "}"])
    for name, pg_type in cell["pg_pins"].items():
        body = [f"pg_type : {_q(pg_type)};", f"voltage_name : {_q(name)};"]
        if name in bias:
            body.append(f"related_bias_pin : {_q(bias[name])};")
        if pg_type in ("nwell", "pwell"):
            body.append('physical_connection : "device_layer";')  # wells, as the kit writes them
        lines += _indent([f"pg_pin ({_q(name)}) {{"] + _indent(body) + ["}"])
    for pin in cell["pins"]:
        lines += _indent(_pin_lines(pin, power, ground, templates, sigma_templates, power_templates))
    lines.append("}")
    return lines


def _pin_lines(pin, power, ground, templates, sigma_templates, power_templates):
    body = [f"direction : {_q(pin['direction'])};"]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if pin.get(name) is not None:
            body.append(f"{name} : {_num(pin[name])};")
    body += [f"related_power_pin : {_q(power)};", f"related_ground_pin : {_q(ground)};"]
    if pin["direction"] == "output":
        body += [f"function : {_q(pin['function'])};", f"max_capacitance : {_num(pin['max_capacitance'])};"]
    for group in pin["internal_power"]:
        body += _internal_power_lines(group, power_templates[group["grid"]])
    if pin["direction"] == "output":
        for arc in pin["timing"]:
            body += _timing_lines(arc, templates[arc["grid"]], sigma_templates)
    return [f"pin ({_q(pin['name'])}) {{"] + _indent(body) + ["}"]


def _timing_lines(arc, template, sigma_templates):
    body = [f"related_pin : {_q(arc['related_pin'])};", f"timing_sense : {_q(arc['timing_sense'])};",
            'timing_type : "combinational";']
    if arc["when"] is not None:
        body.append(f"when : {_q(arc['when'])};")
    for kind in NLDM_KINDS:
        body += _table_lines(kind, template, arc["tables"][kind])
    for kind in (k for k in SIGMA_KINDS if k in arc["sigma"]):
        body += _sigma_lines(kind, sigma_templates[_grid_of(arc["sigma"][kind])], arc["sigma"][kind])
    return ["timing () {"] + _indent(body) + ["}"]


def _sigma_lines(kind, template, table):
    """One ocv_sigma table, a standard deviation in ns for both early and late paths."""
    lines = _table_lines(kind, template, table)
    return lines[:1] + ["    sigma_type : early_and_late;"] + lines[1:]


def _internal_power_lines(group, template):
    body = [f"related_pin : {_q(group['related_pin'])};"] if "related_pin" in group else []
    if group["when"] is not None:
        body.append(f"when : {_q(group['when'])};")
    for kind in POWER_KINDS:
        body += _table_lines(kind, template, group["tables"][kind])
    return ["internal_power () {"] + _indent(body) + ["}"]


def _table_lines(kind, template, table):
    rows = [_list(row) for row in table.values]
    values = ["values (" + rows[0] + (");" if len(rows) == 1 else ", \\")]
    values += ["        " + row + (");" if k == len(rows) - 1 else ", \\") for k, row in enumerate(rows[1:], 1)]
    indices = [f"    index_1 ({_list(table.index_1)});"]
    if table.index_2 is not None:
        indices.append(f"    index_2 ({_list(table.index_2)});")
    return [f"{kind} ({_q(template)}) {{"] + indices + _indent(values) + ["}"]
