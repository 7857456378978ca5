import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from kerrow import kit
from kerrow.liberty import reader
from kerrow.liberty.table import TableError

# M6: one figure for every sigma entry
BOUND_SHARE = 0.25
BOUND_FLOOR_NS = 0.0005
# the writer and the sigma step both print ten digits
MATCH_SHARE = 1e-9

EDGES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OCV_KINDS = tuple(f"ocv_sigma_{edge}" for edge in EDGES)
DELAY_OF_EDGE = {"cell_rise": "cell_rise", "rise_transition": "cell_rise",
                 "cell_fall": "cell_fall", "fall_transition": "cell_fall"}
PARTS = {"grid": "sigma grid", "off_grid": "between sigma points"}


class SigmaProofError(ValueError):
    """A Liberty or sigma file that the check cannot use."""


@dataclass
class Entry:
    """One compared entry, or one table that has none: the written sigma, the reference run's, and
    why they could not be compared."""
    part: str
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    when: str                    # the written group's
    state: str                   # the arc state whose sigma the group holds there
    table: str
    slew_ns: float = None
    load_pf: float = None
    written_ns: float = None
    reference_ns: float = None
    reason: str = None

    @property
    def bound_ns(self):
        return None if self.reference_ns is None else bound_ns(self.reference_ns)

    @property
    def share(self):
        if self.written_ns is None or self.reference_ns is None:
            return None
        return abs(self.written_ns - self.reference_ns) / self.bound_ns

    @property
    def miss(self):
        return self.reason is not None or not compare(self.written_ns, self.reference_ns)

    def where(self):
        arc = f"{kit.short_name(self.cell)} {self.related_pin}->{self.pin} {self.timing_sense}"
        arc += f" when {self.when}" if self.when is not None else ""
        if self.state != self.when:
            arc += f" (state when {self.state})"
        point = "" if self.slew_ns is None else f" at {self.slew_ns:.6g} ns, {self.load_pf:.6g} pF"
        return f"{arc}, {self.table}{point}"

    def record(self):
        found = asdict(self)
        found.update(bound_ns=self.bound_ns, share=self.share, miss=self.miss)
        return found


def bound_ns(reference_ns):
    return max(BOUND_SHARE * reference_ns, BOUND_FLOOR_NS)


def compare(written_ns, reference_ns):
    """True when the written sigma is within M6's bound of the reference."""
    return abs(written_ns - reference_ns) <= bound_ns(reference_ns)


def same(a, b):
    return math.isclose(a, b, rel_tol=MATCH_SHARE, abs_tol=0.0)


def sort_key(key):
    return tuple("" if part is None else part for part in key)


# the sigma file

def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SigmaProofError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _word(item, name, where, allow_none=False):
    value = item.get(name) if isinstance(item, dict) else None
    if value is None and allow_none:
        return None
    if not isinstance(value, str) or not value:
        raise SigmaProofError(f"{where}: {name} is {value!r}, not a name")
    return value


def state_key(item, where):
    """(cell, pin, related_pin, timing_sense, when) of an lvf group or an entry."""
    return (_word(item, "cell", where), _word(item, "pin", where), _word(item, "related_pin", where),
            _word(item, "timing_sense", where), _word(item, "when", where, allow_none=True))


@dataclass(frozen=True)
class Reference:
    slew_ns: float
    load_pf: float
    on_grid: bool
    sigma_ns: float              # None where the reference run has no value
    planned: bool = True         # False where the sample's reference run does not measure the point


def read_sigma(path):
    """(the file's dict, lvf group keys, {(state key, table): [Reference]}); any misfit raises."""
    path = Path(path)
    if not path.is_file():
        raise SigmaProofError(f"{path}: no sigma file")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SigmaProofError(f"{path}: does not parse: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("lvf_groups"), list) \
            or not isinstance(data.get("entries"), list):
        raise SigmaProofError(f"{path}: no lvf_groups and entries lists")
    if data.get("sample") not in ("all", "ci", "committed"):
        raise SigmaProofError(f"{path}: sample {data.get('sample')!r} is none of 'all', 'ci' and 'committed'")
    groups = {}
    for k, item in enumerate(data["lvf_groups"]):
        key = state_key(item, f"{path} lvf_groups[{k}]")
        if key in groups:
            raise SigmaProofError(f"{path}: lvf group {key} is named twice")
        kinds = item.get("tables", list(OCV_KINDS))
        if not isinstance(kinds, list) or not kinds or not set(kinds) <= set(OCV_KINDS):
            raise SigmaProofError(f"{path} lvf_groups[{k}]: tables {kinds!r} are not ocv_sigma table names")
        groups[key] = set(kinds)
    references = {}
    for k, item in enumerate(data["entries"]):
        where = f"{path} entries[{k}]"
        key = state_key(item, where)
        if item.get("table") not in EDGES:
            raise SigmaProofError(f"{where}: table {item.get('table')!r} is none of {', '.join(EDGES)}")
        if not isinstance(item.get("on_grid"), bool):
            raise SigmaProofError(f"{where}: on_grid is {item.get('on_grid')!r}, not true or false")
        reference = item.get("reference")
        if reference is not None:
            if not isinstance(reference, dict):
                raise SigmaProofError(f"{where}: reference is {reference!r}")
            sigma_ns = _finite(reference.get("sigma_ns"), f"{where} reference sigma_ns")
            if sigma_ns < 0:
                raise SigmaProofError(f"{where}: reference sigma_ns {sigma_ns} is negative")
            reference = sigma_ns
        planned = item.get("reference_planned", True)
        if not isinstance(planned, bool) or (not planned and (data["sample"] == "all" or reference is not None)):
            raise SigmaProofError(f"{where}: reference_planned is {planned!r}; only a sample on the committed "
                                  f"axes leaves a point to the library run alone")
        found = Reference(_finite(item.get("slew_ns"), f"{where} slew_ns"),
                          _finite(item.get("load_pf"), f"{where} load_pf"), item["on_grid"], reference, planned)
        listed = references.setdefault((key, item["table"]), [])
        if any(same(r.slew_ns, found.slew_ns) and same(r.load_pf, found.load_pf) for r in listed):
            raise SigmaProofError(f"{where}: a second entry for {key} {item['table']} at "
                                  f"{found.slew_ns:g} ns, {found.load_pf:g} pF")
        listed.append(found)
    return data, groups, references


def reference_at(references, key, edge, slew_ns, load_pf):
    """The reference of one state, table and point, or None."""
    for found in references.get((key, edge), []):
        if same(found.slew_ns, slew_ns) and same(found.load_pf, load_pf):
            return found
    return None


# the written Liberty

def written_cells(text):
    return re.findall(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', text, re.M)


def read_liberty(path):
    """{(cell, pin, related_pin, timing_sense, when): {kind: Table}} of every timing group in the file."""
    path = Path(path)
    if not path.is_file():
        raise SigmaProofError(f"{path}: no Liberty file")
    try:
        cells = written_cells(path.read_text())
        groups = {}
        for cell in dict.fromkeys(cells):
            for (pin, related, sense, when, kind), table in reader.read_tables(path, cell).items():
                groups.setdefault((cell, pin, related, sense, when), {})[kind] = table
    except (OSError, ValueError) as error:
        raise SigmaProofError(f"{path}: {error}") from error
    for key, tables in groups.items():
        for kind in OCV_KINDS:
            if kind in tables and tables[kind].index_2 is None:
                raise SigmaProofError(f"{path}: {key} {kind} has one axis; a sigma table has slew and load")
    return groups


def slowest_state(groups, key, edge, slew_ns, load_pf):
    """The when of the state whose sigma a group holds at one point; a reason instead where none is
    found.

    A group with when holds its own state. A group without when holds the state of the greatest
    NLDM delay of the same edge among the arc's conditional groups (ties to the first when in sorted
    order), or the unconditional state where the arc has no conditional group.
    """
    if key[4] is not None:
        return key[4], None
    whens = sorted(other[4] for other in groups if other[:4] == key[:4] and other[4] is not None)
    delay_kind = DELAY_OF_EDGE[edge]
    best, best_ns = None, None
    for when in whens:
        table = groups[key[:4] + (when,)].get(delay_kind)
        if table is None:
            return None, f"no {delay_kind} in the group when {when}"
        try:
            delay_ns = table.lookup(slew_ns, load_pf)
        except TableError as error:
            return None, f"{delay_kind} when {when}: {error}"
        if best_ns is None or delay_ns > best_ns:
            best, best_ns = when, delay_ns
    return best, None


# the check

def table_misses(groups, lvf_groups):
    """A missing ocv table of an lvf group, and an ocv table that no lvf group lists."""
    misses = []
    for key in sorted(lvf_groups, key=sort_key):
        for kind in OCV_KINDS:
            if kind in lvf_groups[key] and kind not in groups.get(key, {}):
                misses.append(Entry("grid", *key, key[4], kind, reason="missing table"))
    for key in sorted(groups, key=sort_key):
        for kind in OCV_KINDS:
            if kind in groups[key] and kind not in lvf_groups.get(key, ()):
                misses.append(Entry("grid", *key, key[4], kind, reason="no reference for this group"))
    return misses


def grid_entries(groups, lvf_groups, references):
    """Every entry of every written ocv table of an lvf group against its state's reference, and the
    count of entries that the sample's reference run does not measure."""
    entries, unplanned = [], 0
    for key in sorted(set(lvf_groups) & set(groups), key=sort_key):
        for kind in OCV_KINDS:
            table = groups[key].get(kind)
            if table is None or kind not in lvf_groups[key]:
                continue
            edge = kind[len("ocv_sigma_"):]
            for i, slew_ns in enumerate(table.index_1):
                for j, load_pf in enumerate(table.index_2):
                    state, reason = slowest_state(groups, key, edge, slew_ns, load_pf)
                    entry = Entry("grid", *key, state, kind, slew_ns, load_pf, table.values[i][j], reason=reason)
                    if reason is None:
                        found = reference_at(references, key[:4] + (state,), edge, slew_ns, load_pf)
                        if found is not None and not found.planned:
                            unplanned += 1
                            continue
                        entry.reference_ns = None if found is None else found.sigma_ns
                        if entry.reference_ns is None:
                            entry.reason = "no reference value"
                    entries.append(entry)
    return entries, unplanned


def left_out_kinds(data, path):
    """(cell's short name, "delay" or "transition") of the sigma tables the sigma step left out."""
    found = data.get("left_out_tables", {})
    if not isinstance(found, dict):
        raise SigmaProofError(f"{path}: left_out_tables is {found!r}")
    kinds = set()
    for name in found:
        cell, _, kind = str(name).partition("/")
        if kind not in ("delay", "transition") or not cell:
            raise SigmaProofError(f"{path}: left_out_tables names {name!r}, not <cell>/delay or <cell>/transition")
        kinds.add((cell, kind))
    return kinds


def kind_of(table):
    return "transition" if table.endswith("transition") else "delay"


def off_grid_entries(groups, references, left_out=frozenset()):
    """Each reference value off the sigma grid against its state's written table, interpolated; and
    the count of those whose kind of table was left out of the file."""
    entries, skipped = [], 0
    for (key, edge), listed in sorted(references.items(), key=lambda item: sort_key(item[0][0]) + (item[0][1],)):
        kind = f"ocv_sigma_{edge}"
        table = groups.get(key, {}).get(kind)
        for found in listed:
            if found.on_grid or found.sigma_ns is None:
                continue
            if (key[0].split("__", 1)[-1], kind_of(kind)) in left_out:
                skipped += 1
                continue
            entry = Entry("off_grid", *key, key[4], kind, found.slew_ns, found.load_pf,
                          reference_ns=found.sigma_ns)
            if table is None:
                entry.reason = "no written table"
            else:
                entry.written_ns = table.lookup(found.slew_ns, found.load_pf)
            entries.append(entry)
    for key in sorted(groups, key=sort_key):
        for edge in EDGES:
            found, more = default_off_grid(groups, references, key, edge, left_out)
            entries += found
            skipped += more
    return entries, skipped


def default_off_grid(groups, references, key, edge, left_out):
    """The group without `when` of an arc with conditional groups, at each point off the grid where
    a state's reference was measured, against the reference of the state it holds there; and the
    count left out with their kind of table."""
    if key[4] is not None:
        return [], 0
    points = sorted({(found.slew_ns, found.load_pf) for (state, listed_edge), listed in references.items()
                     if state[:4] == key[:4] and state[4] is not None and listed_edge == edge
                     for found in listed if not found.on_grid and found.sigma_ns is not None})
    kind = f"ocv_sigma_{edge}"
    if points and (key[0].split("__", 1)[-1], kind_of(kind)) in left_out:
        return [], len(points)
    entries = []
    table = groups[key].get(kind)
    for slew_ns, load_pf in points:
        state, reason = slowest_state(groups, key, edge, slew_ns, load_pf)
        entry = Entry("off_grid", *key, state, kind, slew_ns, load_pf, reason=reason)
        if reason is None:
            found = reference_at(references, key[:4] + (state,), edge, slew_ns, load_pf)
            if found is None or found.on_grid or found.sigma_ns is None:
                entry.reason = f"no reference value between sigma points of the state when {state}"
            elif table is None:
                entry.reference_ns = found.sigma_ns
                entry.reason = "no written table"
            else:
                entry.reference_ns = found.sigma_ns
                entry.written_ns = table.lookup(slew_ns, load_pf)
        entries.append(entry)
    return entries, 0


def worst(entries):
    shared = [e for e in entries if e.share is not None]
    return max(shared, key=lambda e: e.share) if shared else None


def miss_line(entry):
    def ps(value):
        return "-" if value is None else f"{value * 1e3:.4f} ps"
    share = "-" if entry.share is None else f"{entry.share:.3f} of the bound"
    text = f"  {entry.where()}: written {ps(entry.written_ns)}, reference {ps(entry.reference_ns)}, {share}"
    return text + (f" ({entry.reason})" if entry.reason else "")


def summary_line(title, entries):
    compared = [e for e in entries if e.share is not None]
    misses = [e for e in entries if e.miss]
    text = f"{PARTS[title]}: {len(compared)} entries compared, {len(misses)} misses"
    found = worst(entries)
    if found is not None:
        text += f"; worst {found.share:.3f} of the bound, {found.where()}"
    return text


def prove(lib_path, sigma_path, out=print):
    """Print every miss and a summary line a part; returns (passed, result dict)."""
    data, lvf_groups, references = read_sigma(sigma_path)
    groups = read_liberty(lib_path)
    left_out = left_out_kinds(data, sigma_path)
    off_grid, skipped = off_grid_entries(groups, references, left_out)
    on_grid, unplanned = grid_entries(groups, lvf_groups, references)
    parts = {"grid": table_misses(groups, lvf_groups) + on_grid, "off_grid": off_grid}
    corner = data.get("corner", "-")
    out(f"prove sigma {corner}: {lib_path} against the reference run of {sigma_path} "
        f"(sample {data['sample']}; {data.get('run', 'run not named')}); "
        f"bound {BOUND_SHARE:.0%} or {BOUND_FLOOR_NS * 1e3:g} ps")
    failures = []
    for title, entries in parts.items():
        misses = [e for e in entries if e.miss]
        if misses:
            out(f"misses, {PARTS[title]}:")
            for entry in misses:
                out(miss_line(entry))
    for title, entries in parts.items():
        out(f"prove sigma {corner}: {summary_line(title, entries)}")
    for cell, kind in sorted(left_out):
        out(f"prove sigma {corner}: {cell} {kind} sigma tables left out by the sigma step (signoff/pending)")
    if skipped:
        out(f"prove sigma {corner}: {skipped} reference values between sigma points belong to tables left out")
    if unplanned:
        out(f"prove sigma {corner}: {unplanned} sigma-grid entries are not measured by this sample's reference "
            f"run and are not compared")
    if not any(e.share is not None for e in parts["grid"]):
        failures.append("no sigma-grid entry to compare")
    if data["sample"] != "ci" and not any(e.share is not None for e in parts["off_grid"]):
        # the reference run of every sample but CI's measures points between sigma points
        failures.append(f"no off-grid entry to compare in sample {data['sample']}")
    for reason in failures:
        out(f"prove sigma {corner}: FAIL: {reason}")
    passed = not failures and not any(e.miss for entries in parts.values() for e in entries)
    result = {"corner": corner, "sample": data["sample"], "run": data.get("run"), "lib": str(lib_path),
              "sigma": str(sigma_path), "bound_share": BOUND_SHARE, "bound_floor_ns": BOUND_FLOOR_NS,
              "passed": passed, "failures": failures, "left_out_tables": data.get("left_out_tables", {}),
              "between_points_of_left_out_tables": skipped, "not_measured_by_reference": unplanned,
              "parts": {title: {"compared": sum(1 for e in entries if e.share is not None),
                                "misses": sum(1 for e in entries if e.miss),
                                "worst": worst(entries).record() if worst(entries) else None}
                        for title, entries in parts.items()},
              "entries": [e.record() for entries in parts.values() for e in entries]}
    return passed, result


def write_result(path, result):
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(result, indent=1) + "\n")


def main(args):
    """Exit status 0 when every sigma entry is within M6's bound, else 1."""
    try:
        passed, result = prove(args.lib, args.sigma)
    except SigmaProofError as error:
        print(f"prove sigma: FAIL: {error}")
        write_result(args.out, {"lib": str(args.lib), "sigma": str(args.sigma), "passed": False,
                                "failures": [str(error)]})
        return 1
    write_result(args.out, result)
    return 0 if passed else 1
