import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from kerrow.liberty.header import text_of
from kerrow.liberty.table import Table, TableError

TABLE_KINDS = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition",
)
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


class LibertyReadError(ValueError):
    """A cell, pin or table that is missing from, or garbled in, a Liberty file."""


def read_tables(path, cell):
    """{(pin, related_pin, timing_sense, when, kind): Table} for every timing table of `cell`.

    when is None for a timing group without one; kind is the table's group name (cell_rise,
    rise_transition, ocv_sigma_cell_rise, ...). A missing cell, a table without index or values,
    or two tables under one key raise.
    """
    group = _parse_cell(path, cell)
    tables = {}
    for pin in group.get_groups("pin"):
        pin_name = text_of(pin.args[0]) if pin.args else ""
        for timing in pin.get_groups("timing"):
            related = _attribute(timing, "related_pin", f"{path}: {cell} pin {pin_name} timing")
            sense = _attribute(timing, "timing_sense", f"{path}: {cell} pin {pin_name} timing from {related}")
            when = timing.get_attribute("when")
            when = None if when is None else text_of(when)
            for table_group in timing.groups:
                if table_group.group_name not in TABLE_KINDS:
                    continue
                key = (pin_name, related, sense, when, table_group.group_name)
                if key in tables:
                    raise LibertyReadError(f"{path}: {cell} has two tables for {key}")
                tables[key] = _table(table_group, f"{path}: {cell} {key}")
    return tables


def pin_capacitances(path, cell):
    """{pin: {capacitance, rise_capacitance, fall_capacitance}} in pF for every input pin of `cell`
    that has all three; a pin with some but not all of them, or a value that is not a positive number,
    raises."""
    found = {}
    for pin in _parse_cell(path, cell).get_groups("pin"):
        name = text_of(pin.args[0]) if pin.args else ""
        if text_of(pin.get_attribute("direction", "")) != "input":
            continue
        given = {k: pin.get_attributes(k) for k in CAPACITANCES}
        if not any(given.values()):
            continue
        values = {}
        for kind, value in given.items():
            if len(value) != 1:
                raise LibertyReadError(f"{path}: {cell} pin {name}: expected one {kind}, found {len(value)}")
            try:
                values[kind] = float(text_of(value[0]))
            except ValueError:
                values[kind] = math.nan
            if not (math.isfinite(values[kind]) and values[kind] > 0):
                raise LibertyReadError(f"{path}: {cell} pin {name}: {kind} {text_of(value[0])!r} is not a "
                                       f"positive number")
        found[name] = values
    return found


def has_cell(path, cell):
    """True if the Liberty file holds a cell group of that name."""
    text = Path(path).read_text()
    return re.search(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)[ \t]*\{{', text, re.M) is not None


def cell_text(path, cell):
    """The text of `cell (...) { ... }` in a Liberty file, matched brace for brace."""
    text = Path(path).read_text()
    heads = list(re.finditer(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)[ \t]*\{{', text, re.M))
    if len(heads) != 1:
        raise LibertyReadError(f"{path}: {len(heads)} cell groups named {cell}, expected one")
    start = heads[0].start()
    end = group_end(text, heads[0].end() - 1)
    if end is None:
        raise LibertyReadError(f"{path}: cell {cell} is not closed before the end of the file")
    # a cell left open borrows the library's closing brace, or takes in the next cell
    if "}" not in text[end:] or re.search(r'^[ \t]*cell[ \t]*\(', text[heads[0].end():end], re.M):
        raise LibertyReadError(f"{path}: cell {cell} is not closed before the next cell or the library's end")
    return text[start:end]


def group_end(text, open_brace):
    """Index just past the brace closing the one at open_brace; quotes and comments skipped."""
    depth, k = 0, open_brace
    while k < len(text):
        char = text[k]
        if char == '"':
            close = text.find('"', k + 1)
            if close < 0:
                return None
            k = close
        elif text.startswith("/*", k):
            close = text.find("*/", k + 2)
            if close < 0:
                return None
            k = close + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    return None


def _parse_cell(path, cell):
    # liberty-parser takes about 17 s on a whole kit library and a fraction of a second on one cell
    try:
        group = parse_liberty(cell_text(path, cell))
    except LibertyReadError:
        raise
    except Exception as error:
        raise LibertyReadError(f"{path}: cell {cell} does not parse: {error}") from error
    return group


def _attribute(group, name, where):
    value = group.get_attributes(name)
    if len(value) != 1:
        raise LibertyReadError(f"{where}: expected one {name}, found {len(value)}")
    return text_of(value[0])


def _numbers(value, where):
    if not isinstance(value, list) or not value:
        raise LibertyReadError(f"{where}: {value!r} is not a quoted number list")
    rows = []
    for row in value:
        words = [w.strip() for w in text_of(row).replace("\\\n", "").split(",")]
        try:
            rows.append([float(w) for w in words])
        except ValueError as error:
            raise LibertyReadError(f"{where}: {text_of(row)!r} holds a word that is not a number") from error
    return rows


def _table(group, where):
    index = {}
    for name in ("index_1", "index_2", "values"):
        found = group.get_attributes(name)
        if len(found) > 1:
            raise LibertyReadError(f"{where}: {len(found)} {name} attributes")
        index[name] = _numbers(found[0], f"{where} {name}") if found else None
    if index["index_1"] is None or index["values"] is None:
        raise LibertyReadError(f"{where}: no index_1 or no values (template indices are not read)")
    if len(index["index_1"]) != 1 or (index["index_2"] is not None and len(index["index_2"]) != 1):
        raise LibertyReadError(f"{where}: an index is not one quoted list")
    try:
        if index["index_2"] is None:
            if len(index["values"]) != 1:
                raise LibertyReadError(f"{where}: a one-axis table with {len(index['values'])} value rows")
            return Table(index["index_1"][0], None, index["values"][0])
        return Table(index["index_1"][0], index["index_2"][0], index["values"])
    except TableError as error:
        raise LibertyReadError(f"{where}: {error}") from error
