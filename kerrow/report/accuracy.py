import csv
import hashlib
import json
import math
import re
import shlex
import statistics
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from kerrow.characterise import grid
from kerrow.kit import short_name
from kerrow.liberty.reader import read_tables
from kerrow import runs
from kerrow.report import histogram

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate")
BOTH_SENSES = "both senses, one arc"
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
ARC_TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
LIMITS_FILE = "signoff/kerrow.limits.toml"
LIMIT_KEYS = ("reference_plain_pct", "arc_error_pct", "arc_error_ps")
DELAY_TABLES = ("cell_rise", "cell_fall")
# kit references below this are near zero delay, where a relative error says little
NEAR_ZERO_PS = 10.0


class ReportError(ValueError):
    """A missing, garbled or unjoinable input of the accuracy report."""


@dataclass(frozen=True)
class Limits:
    reference_plain_pct: float
    arc_error_pct: float
    arc_error_ps: float


@dataclass(frozen=True)
class Entry:
    """One table value against its reference: the kit's entry, or signoff's ngspice run."""
    cell: str
    arc: str
    table: str
    where: str
    liberty_ps: float
    reference_ps: float
    point: str
    source: str = ""

    @property
    def error_pct(self):
        return 100.0 * (self.liberty_ps - self.reference_ps) / abs(self.reference_ps)


@dataclass
class Corner:
    name: str
    kit: list
    direct: list
    senses: dict
    cells: list
    kit_source: str
    direct_source: str
    built_by: str = ""


def median_pct(entries):
    if not entries:
        raise ReportError("the median of no entries")
    return statistics.median(abs(e.error_pct) for e in entries)


def worst(entries, measure):
    """The entry with the greatest measure; the first of equals."""
    if not entries:
        raise ReportError("the worst of no entries")
    found = entries[0]
    for entry in entries[1:]:
        if measure(entry) > measure(found):
            found = entry
    return found


def bound_ps(reference_ps, limits):
    return max(limits.arc_error_pct * abs(reference_ps) / 100.0, limits.arc_error_ps)


def bound_share(entry, limits):
    """The part of the M5 bound that one direct-run point uses; 1.0 is on the bound."""
    return abs(entry.liberty_ps - entry.reference_ps) / bound_ps(entry.reference_ps, limits)


def within_m4(median, limits):
    return median <= limits.reference_plain_pct


def within_m5(share):
    return share <= 1.0


def cell_kind(cell):
    """a21oi for sky130_fd_sc_hd__a21oi_1: the library prefix and the drive suffix dropped."""
    found = re.fullmatch(r"(.+)_\d+", short_name(cell))
    if not found:
        raise ReportError(f"cell {cell} has no drive suffix")
    return found.group(1)


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is not a finite number")
    return float(value)


def reference_value(value, where):
    value = finite(value, where)
    if value == 0:
        raise ReportError(f"{where}: a reference of 0 ps leaves the relative error undefined")
    return value


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: limits file missing")
    try:
        limits = tomllib.loads(path.read_text()).get("limits")
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(limits, dict):
        raise ReportError(f"{path}: no [limits] table")
    missing = [k for k in LIMIT_KEYS if k not in limits]
    if missing:
        raise ReportError(f"{path}: [limits] has no {', '.join(missing)}")
    values = {k: finite(limits[k], f"{path}: limits.{k}") for k in LIMIT_KEYS}
    for k, value in values.items():
        if value <= 0:
            raise ReportError(f"{path}: limits.{k} is {value:g}, not above 0")
    return Limits(**values)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from error
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a JSON object")
    arcs = report.get("checks")
    for key in ("arcs", "items"):
        arcs = arcs.get(key) if isinstance(arcs, dict) else None
    if not isinstance(arcs, list):
        raise ReportError(f"{path}: no list at checks.arcs.items")
    if not isinstance(report.get("inputs"), dict):
        raise ReportError(f"{path}: no object at inputs")
    return report


def recorded_command(report, path):
    command = report.get("command")
    if isinstance(command, list) and command and all(isinstance(word, str) for word in command):
        return shlex.join(command)
    if isinstance(command, str) and command.strip():
        return command
    raise ReportError(f"{path}: no signoff command line is recorded (key 'command'); name the run with --run")


def read_reference(path):
    """Entries of models/reference.<corner>.csv: own_ps is the Liberty's value, kit_ps the kit's."""
    entries = []
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        header = next(rows, None)
        if header is None or tuple(header) != REFERENCE_COLUMNS:
            raise ReportError(f"{path}:1: columns {header} are not {','.join(REFERENCE_COLUMNS)}")
        for row in rows:
            where = f"{path}:{rows.line_num}"
            if len(row) != len(REFERENCE_COLUMNS):
                raise ReportError(f"{where}: {len(row)} fields, expected {len(REFERENCE_COLUMNS)}")
            fields = dict(zip(REFERENCE_COLUMNS, row))
            if fields["table"] not in TABLES:
                raise ReportError(f"{where}: table {fields['table']!r} is none of {', '.join(TABLES)}")
            entries.append(Entry(
                cell=fields["cell"], arc=fields["arc"], table=fields["table"],
                where=f"{short_name(fields['cell'])} {fields['arc']} {fields['table']} at index {fields['index']}",
                liberty_ps=_csv_number(fields["own_ps"], f"{where}: own_ps"),
                reference_ps=reference_value(_csv_number(fields["kit_ps"], f"{where}: kit_ps"), f"{where}: kit_ps"),
                point="kit", source=where))
    return entries


def _csv_number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{where}: {text!r} is not a number") from error
    return finite(value, where)


def read_direct(report, path):
    """({corner: [Entry]}, Counter of quantities left out) from signoff's arcs items.

    ngspice_ps spans the side states that the arc's when allows. A delay has to be the slowest of
    them, so its greatest value is a delay's reference. A slew belongs to whichever state is slowest
    and the range does not say which, so a slew's reference is the value in the range nearest the
    table's, as signoff judges it.
    """
    by_corner, left_out = {}, Counter()
    for k, item in enumerate(report["checks"]["arcs"]["items"]):
        key = f"{path}: checks.arcs.items[{k}]"
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"{key}: no name")
        key = f"{key} ({name})"
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportError(f"{key}: the name is not cell/corner/quantity/...")
        if parts[2] not in ("delay", "slew"):
            if "table_ps" in item or "ngspice_ps" in item:
                raise ReportError(f"{key}: a {parts[2]} item with table_ps or ngspice_ps")
            left_out[parts[2]] += 1
            continue
        by_corner.setdefault(parts[1], []).append(_direct_entry(item, parts, key))
    return by_corner, left_out


def _direct_entry(item, parts, key):
    if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between"):
        raise ReportError(f"{key}: the name is not cell/corner/quantity/arc/edge[/between]")
    table = ARC_TABLES.get((parts[2], parts[4]))
    if table is None:
        raise ReportError(f"{key}: edge {parts[4]!r} is neither rise nor fall")
    for field in ("table_ps", "ngspice_ps"):
        if field not in item:
            raise ReportError(f"{key}: no {field}")
    runs_ps = item["ngspice_ps"] if isinstance(item["ngspice_ps"], list) else [item["ngspice_ps"]]
    if not runs_ps:
        raise ReportError(f"{key}: ngspice_ps is empty")
    runs_ps = [finite(v, f"{key}: ngspice_ps") for v in runs_ps]
    liberty_ps = finite(item["table_ps"], f"{key}: table_ps")
    reference = max(runs_ps) if parts[2] == "delay" else min(max(liberty_ps, min(runs_ps)), max(runs_ps))
    return Entry(cell=parts[0], arc=parts[3], table=table, where="/".join([short_name(parts[0])] + parts[2:]),
                 liberty_ps=liberty_ps, reference_ps=reference_value(reference, f"{key}: ngspice_ps"),
                 point="between" if len(parts) == 6 else "grid", source=key)


def read_senses(path):
    """({(cell, arc): timing_sense}, cells) of a Liberty file, arcs named as signoff names them."""
    text = Path(path).read_text()
    cells = re.findall(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', text, re.M)
    if not cells:
        raise ReportError(f"{path}: no cell group")
    found = {}
    for cell in cells:
        for pin, related, sense, when, _kind in read_tables(path, cell):
            arc = f"{related}-{pin}" + (f"@{when}" if when else "")
            found.setdefault((cell, arc), set()).add(sense)
    senses = {}
    for (cell, arc), kinds in found.items():
        if len(kinds) == 1:
            senses[(cell, arc)] = kinds.pop()
            continue
        # a pin with both senses (xnor2_1, mux2i_1 S): signoff's reference rows name the arc alone and
        # hold both groups, its direct runs name each group with ~pos or ~neg
        if kinds != set(SENSES) or "@" in arc:
            raise ReportError(f"{path}: {cell} arc {arc} has the senses {sorted(kinds)}")
        senses[(cell, arc)] = BOTH_SENSES
        senses[(cell, f"{arc}~pos")] = "positive_unate"
        senses[(cell, f"{arc}~neg")] = "negative_unate"
    return senses, cells


def liberty_path(report, report_path, corner, root):
    """The corner's Liberty, which must be the very file signoff read (same sha256)."""
    key = f"build/lib/kerrow__{corner}.lib"
    if key not in report["inputs"]:
        raise ReportError(f"{report_path}: inputs hold no {key}, so corner {corner} has no Liberty")
    path = Path(root) / key
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    if hashlib.sha256(path.read_bytes()).hexdigest() != report["inputs"][key]:
        raise ReportError(f"{path}: differs from the file signoff read ({report_path}: inputs.{key})")
    return path


def built_by(path):
    """The build run named in a written Liberty file's first comment."""
    first = Path(path).read_text().split("\n", 1)[0]
    found = re.search(r"; run: (.+?)\. Do not edit", first)
    if not found:
        raise ReportError(f"{path}:1: no comment naming the run that wrote it")
    return found.group(1)


def built_text(corners):
    runs_seen = list(dict.fromkeys(c.built_by for c in corners))
    if len(runs_seen) == 1:
        return f"The libraries it judged were written by {runs_seen[0]}."
    return "The libraries it judged were written by " + "; ".join(
        f"{c.name}: {c.built_by}" for c in corners) + "."


def read_corners(signoff_dir, root):
    report_path = Path(signoff_dir) / "report.json"
    report = read_report(report_path)
    direct, left_out = read_direct(report, report_path)
    csvs = {p.name[len("reference."):-len(".csv")]: p for p in (Path(signoff_dir) / "models").glob("reference.*.csv")}
    libs = {m.group(1) for k in report["inputs"] if (m := re.fullmatch(r"build/lib/kerrow__(.+)\.lib", k))}

    corners = []
    for name in sorted(set(csvs) | set(direct) | libs):
        if name not in csvs:
            raise ReportError(f"{Path(signoff_dir) / 'models'}: no reference.{name}.csv for corner {name}")
        lib = liberty_path(report, report_path, name, root)
        senses, cells = read_senses(lib)
        corner = Corner(name, read_reference(csvs[name]), direct.get(name, []), senses, cells,
                        kit_source=str(csvs[name]), direct_source=f"{report_path}: checks.arcs.items",
                        built_by=built_by(lib))
        if not corner.direct:
            raise ReportError(f"{corner.direct_source} hold no delay or slew of corner {name}")
        for entry in corner.kit + corner.direct:
            if (entry.cell, entry.arc) not in senses:
                raise ReportError(f"{entry.source}: {entry.cell} arc {entry.arc} is not in {lib}")
        corners.append(corner)
    if not corners:
        raise ReportError(f"{signoff_dir}: no corner in report.json or models/")
    return report, report_path, corners, left_out


def arc_classes(corner, entries, source):
    """{grouping: {class: [Entry]}}; every class must hold entries from source."""
    senses = list(SENSES) + sorted(set(corner.senses.values()) - set(SENSES))
    kinds = list(dict.fromkeys(cell_kind(c) for c in corner.cells))
    groups = {
        "table": {t: [e for e in entries if e.table == t] for t in TABLES},
        "timing sense": {s: [e for e in entries if corner.senses[(e.cell, e.arc)] == s] for s in senses},
        "cell kind": {k: [e for e in entries if cell_kind(e.cell) == k] for k in kinds},
    }
    for grouping, classes in groups.items():
        for name, members in list(classes.items()):
            if members:
                continue
            # the rows of a pin with both senses are one class in the reference and two in direct runs
            if name == BOTH_SENSES:
                del classes[name]
                continue
            raise ReportError(f"{source}: the {grouping} class {name} of corner {corner.name} holds no entry")
    return groups


def _md(text):
    return str(text).replace("|", "\\|")


def _status(within):
    return "within" if within else "over"


def kit_row(corner, limits):
    median = median_pct(corner.kit)
    far = worst(corner.kit, lambda e: abs(e.error_pct))
    return (f"| {corner.name} | {len(corner.kit)} | {median:.2f}% | {_status(within_m4(median, limits))} "
            f"| {far.error_pct:+.1f}% | {_md(far.where)}: {far.liberty_ps:.4g} ps against {far.reference_ps:.4g} ps |")


def near_zero_row(corner):
    """Negative delays on both sides, errors over 100% and the median without near-zero references."""
    delays = [e for e in corner.kit if e.table in DELAY_TABLES]
    own_negative = [e.liberty_ps for e in delays if e.liberty_ps < 0]
    kit_negative = [e.reference_ps for e in delays if e.reference_ps < 0]
    over = sum(1 for e in corner.kit if abs(e.error_pct) > 100)
    kept = [e for e in corner.kit if abs(e.reference_ps) >= NEAR_ZERO_PS]
    least = f" (least {min(own_negative):.4g} ps)" if own_negative else ""
    kit_least = f" (least {min(kit_negative):.4g} ps)" if kit_negative else ""
    median = f"{median_pct(kept):.2f}% of {len(kept)}" if kept else "no entry left"
    return (f"| {corner.name} | {len(delays)} | {len(own_negative)}{least} | {len(kit_negative)}{kit_least} "
            f"| {over} | {median_pct(corner.kit):.2f}% | {median} |")


def near_zero_lines(corners):
    return [
        "",
        "### Negative delays and errors near zero delay",
        "",
        "A cell delay runs from the input's crossing of the delay threshold to the output's. With a slow "
        "input ramp and a light load, the switching transistors of a stage start to conduct once the input "
        "passes their threshold voltage, well before it reaches the delay threshold, and a small load is "
        "charged or discharged before the input gets there. The output then crosses first and the delay is "
        "negative. Kerrow writes such a delay as measured. The kit's table at the same index may hold a small "
        "delay of a few picoseconds there, so that a difference of a few tens of picoseconds gives a "
        "relative error of thousands of percent, as the worst entries above show. The table below counts "
        "the negative entries on both sides.",
        "",
        "M4 counts the error as signoff does, the Liberty value less the kit's over the absolute kit value, "
        "with no floor in picoseconds, and takes the median of the absolute errors. Each entry near zero "
        "delay therefore counts once, as one large error whatever its size. It lies above the median and "
        "can move it by one place in the sorted list, not by its magnitude. The last column repeats the "
        f"median without the entries whose kit value lies within {NEAR_ZERO_PS:g} ps of zero. It is printed "
        "for comparison only, and M4 is judged on every entry.",
        "",
        "| corner | delay entries | negative in Liberty | negative in the kit | errors over 100% | M4 median "
        f"| median without kit values under {NEAR_ZERO_PS:g} ps |",
        "|---|---|---|---|---|---|---|",
    ] + [near_zero_row(c) for c in corners]


def direct_row(corner, point, entries, limits):
    far = worst(entries, lambda e: abs(e.error_pct))
    used = worst(entries, lambda e: bound_share(e, limits))
    share = bound_share(used, limits)
    return (f"| {corner.name} | {point} | {len(entries)} | {median_pct(entries):.2f}% | {far.error_pct:+.2f}% "
            f"| {_md(far.where)} | {100 * share:.1f}% | {_md(used.where)} | {_status(within_m5(share))} |")


def histogram_blocks(corner, entries, source):
    lines = []
    for grouping, classes in arc_classes(corner, entries, source).items():
        lines += ["", f"By {grouping}:", "", "```"]
        for name, members in classes.items():
            lines += histogram.histogram_lines(name, [e.error_pct for e in members]) + [""]
        lines[-1] = "```"
    return lines


def report_text(signoff_dir, command=None, root=".", limits_path=None):
    signoff_dir, root = Path(signoff_dir), Path(root)
    limits = read_limits(limits_path or root / LIMITS_FILE)
    report, report_path, corners, left_out = read_corners(signoff_dir, root)
    run = runs.this_run(command or recorded_command(report, report_path))

    lines = [
        "<!-- written by `kerrow report accuracy` (kerrow/report/accuracy.py); rerun it rather than edit -->",
        "# Timing accuracy per corner",
        "",
        f"Run: {run.sentence()}. Every figure below comes from that run's {_md(report_path)} and its "
        f"reference files in {_md(signoff_dir / 'models')}. Timing senses come from the Liberty files that "
        f"the run judged, whose sha256 still equals the one the run recorded. {_md(built_text(corners))}",
        "",
        "An error is the Liberty value less the reference, over the reference. Against the kit, the reference "
        "is the entry of the kit's shipped table at the same index, and M4 bounds the median of the absolute "
        f"errors to {limits.reference_plain_pct:g}%. Against direct runs, the reference is signoff's ngspice run "
        "of the slowest side state that the arc's when allows for a delay, and for a slew the value nearest the "
        "table's among the side states, on a grid point or between grid points. M5 "
        f"bounds each such point to {limits.arc_error_pct:g}% of the reference or {limits.arc_error_ps:g} ps, "
        "whichever is larger.",
        "",
        "The tables between grid points are as good as the grid refinement made them. It runs the cell "
        "directly at the midpoint of every interval of each axis, at every point of the other axis, and at "
        "the centre of every cell; a midpoint joins its axis where bilinear interpolation misses by more than "
        f"{grid.REFINE_SHARE:g} of the M5 bound. The last interval of the slew axis is judged as every other: "
        "its midpoint runs at every load, so where the delay bends at slow ramps it is split, into up to "
        f"{2 ** grid.SPLIT_LEVELS} pieces a round where the miss is large. reports/refinement.md lists the "
        "points each arc gained and the worst miss left after the last round.",
        "",
        "## Against the kit's tables (M4)",
        "",
        "| corner | entries | median error | M4 on the median | worst error | worst entry |",
        "|---|---|---|---|---|---|",
    ]
    lines += [kit_row(c, limits) for c in corners]
    lines += near_zero_lines(corners)
    lines += [
        "",
        "## Against direct runs (M5)",
        "",
        "| corner | points | count | median error | worst error | worst point | most of the bound used | at | M5 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(direct_row(corner, "all", corner.direct, limits))
        for point, label in (("grid", "on the grid"), ("between", "between grid points")):
            entries = [e for e in corner.direct if e.point == point]
            if entries:
                lines.append(direct_row(corner, label, entries, limits))
    if left_out:
        counted = ", ".join(f"{count} {quantity}" for quantity, count in sorted(left_out.items()))
        lines += ["", f"Items of the arcs check that hold no delay or slew are left out of these figures: {counted}."]

    edges = ", ".join(f"{e:g}" for e in histogram.ERROR_EDGES_PCT)
    lines += [
        "",
        "## Error histograms (M7)",
        "",
        f"The bins are in percent of the reference, with edges at {edges}. A bin holds its lower edge but "
        "not its upper one.",
    ]
    for corner in corners:
        lines += ["", f"### {corner.name} against the kit's tables"]
        lines += histogram_blocks(corner, corner.kit, corner.kit_source)
        lines += ["", f"### {corner.name} against direct runs"]
        lines += histogram_blocks(corner, corner.direct, corner.direct_source)
    return "\n".join(lines) + "\n", corners, limits


def main(args):
    text, corners, limits = report_text(args.signoff, command=args.run, root=Path.cwd())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for corner in corners:
        print(f"report accuracy {corner.name}: kit median {median_pct(corner.kit):.2f}% "
              f"(M4 {limits.reference_plain_pct:g}%), direct worst "
              f"{100 * max(bound_share(e, limits) for e in corner.direct):.1f}% of the M5 bound")
    print(f"report accuracy: wrote {out}")
    return 0
