import json
import math
import os
import shlex
import statistics
import sys
from pathlib import Path

from scipy import stats

from kerrow import kit
from kerrow.variation import montecarlo
from kerrow.variation import sigma as estimator
from kerrow.variation import sigma_grid, sigma_proof
from kerrow import runs
from kerrow.report import histogram
from kerrow.report.accuracy import TABLES
from kerrow.liberty.table import Table

ERROR_EDGES_PCT = (-25, -10, -5, -2, 0, 2, 5, 10, 25)
UNATE_SENSES = ("positive_unate", "negative_unate")
CLASSES = tuple(f"{table} ({kind})" for table in TABLES for kind in ("unate", "non-unate"))
PLAIN_SHARE = 0.25
PARTS = {"grid": "sigma grid", "off_grid": "between sigma points"}

SIGMA_KEYS = ("corner", "sample", "run", "lvf_groups", "entries", "left_out", "missing_samples", "devices",
              "spreads")
ENTRY_KEYS = ("cell", "pin", "related_pin", "timing_sense", "when", "table", "slew_ns", "load_pf", "on_grid",
              "library", "reference")
ESTIMATE_KEYS = ("sigma_ns", "plain_sigma_ns", "residual_share", "samples")
SPREAD_KEYS = ("model", "w_um", "l_um", "mult", "devices", "samples", "spread_v", "sigma_v", "ratio")
AGREEMENT_KEYS = ("run", "lib", "bound_share", "bound_floor_ns", "passed", "failures", "parts", "entries")
PART_KEYS = ("compared", "misses", "worst")
COMPARED_KEYS = ("part", "cell", "pin", "related_pin", "timing_sense", "when", "state", "table", "slew_ns",
                 "load_pf", "written_ns", "reference_ns", "bound_ns", "share", "miss")
MISSES_LISTED = 20
REFINED_KEYS = ("rounds", "log", "nldm_axes", "nldm_added", "final_centres")
LOG_KEYS = ("round", "check", "judged", "final_centres", "worst_share", "slews_added", "loads_added", "misses")
MISS_KEYS = ("kind", "slew_ns", "load_pf", "share")
NAMED_ARC = ("sky130_fd_sc_hd__inv_1", "A", "Y", "fall_transition")
NAMED_POINTS = ((0.5586, 0.04707), (0.969, 0.07728))
NAMED_MATCH = 0.001
# the samples whose Monte Carlo run refines sigma axes, from the base axes or at final centres
REFINED = ("all", "committed")

# relative error of sigma, |PM - MC| / MC in percent, at 1.1 V down to 0.7 V
PAPER_VOLTAGES = (1.1, 1.0, 0.9, 0.8, 0.7)
PAPER_SIGMA_ERROR_PCT = {
    ("Click", "Table 3"): {"Dclmin": (18.2, 24.3, 32.4, 48.2, 53.1), "Dclmax": (22.3, 27.6, 38.2, 50.9, 58.1),
                           "T1": (33.3, 37.6, 44.7, 55.9, 62.1)},
    ("SRBDHF", "Table 4"): {"Dclmin": (16.2, 26.3, 30.4, 46.2, 50.2), "Dclmax": (20.3, 29.6, 33.2, 50.9, 55.1),
                            "De": (28.3, 33.6, 39.7, 52.6, 58.5)},
}
PAPER = "the bundled-data statistical timing paper (IET Computers & Digital Techniques, 2026)"


class SigmaReportError(ValueError):
    """A missing, garbled or mismatched input of the sigma report."""


# reading

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SigmaReportError(f"{path}: no {what} file")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SigmaReportError(f"{path}: does not parse: {error}") from error
    if not isinstance(data, dict):
        raise SigmaReportError(f"{path}: not a JSON object")
    return data


def require(item, keys, where):
    if not isinstance(item, dict):
        raise SigmaReportError(f"{where}: {item!r} is not an object")
    missing = [k for k in keys if k not in item]
    if missing:
        raise SigmaReportError(f"{where}: no {', '.join(missing)}")
    return item


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SigmaReportError(f"{where}: {value!r} is not a finite number")
    return float(value)


def of_type(value, kind, where):
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise SigmaReportError(f"{where}: {value!r} is not a {kind.__name__}")
    return value


def read_names(entry, where):
    for key in ("cell", "pin", "related_pin", "timing_sense"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise SigmaReportError(f"{where}.{key}: {entry[key]!r} is not a name")
    for key in ("when", "state"):
        if entry.get(key) is not None and not isinstance(entry[key], str):
            raise SigmaReportError(f"{where}.{key}: {entry[key]!r} is not a when")


def read_estimate(found, where):
    if found is None:
        return None
    require(found, ESTIMATE_KEYS, where)
    for key in ESTIMATE_KEYS:
        finite(found[key], f"{where}.{key}")
    if found["samples"] < 2:
        raise SigmaReportError(f"{where}: {found['samples']} samples give no standard deviation")
    return found


def read_sigma(path):
    data = require(read_json(path, "sigma"), SIGMA_KEYS, path)
    if data["sample"] not in ("all", "ci", "committed"):
        raise SigmaReportError(f"{path}: sample {data['sample']!r} is none of 'all', 'ci' and 'committed'")
    of_type(data["run"], str, f"{path}: run")
    for key, kind in (("lvf_groups", list), ("entries", list), ("left_out", dict), ("missing_samples", dict),
                      ("devices", dict), ("spreads", list)):
        of_type(data[key], kind, f"{path}: {key}")
    for k, entry in enumerate(data["entries"]):
        where = f"{path}: entries[{k}]"
        require(entry, ENTRY_KEYS, where)
        read_names(entry, where)
        if entry["table"] not in TABLES:
            raise SigmaReportError(f"{where}: table {entry['table']!r} is none of {', '.join(TABLES)}")
        of_type(entry["on_grid"], bool, f"{where}.on_grid")
        finite(entry["slew_ns"], f"{where}.slew_ns")
        finite(entry["load_pf"], f"{where}.load_pf")
        read_estimate(entry["library"], f"{where}.library")
        read_estimate(entry["reference"], f"{where}.reference")
    for k, spread in enumerate(data["spreads"]):
        where = f"{path}: spreads[{k}]"
        require(spread, SPREAD_KEYS, where)
        for key in SPREAD_KEYS[1:]:
            finite(spread[key], f"{where}.{key}")
    for name, seeds in data["missing_samples"].items():
        of_type(seeds, list, f"{path}: missing_samples.{name}")
    if not data["spreads"]:
        raise SigmaReportError(f"{path}: no delvto spread")
    if data["sample"] in REFINED and "between_worst" not in data:
        raise SigmaReportError(f"{path}: no between_worst")
    of_type(data.setdefault("between_worst", {}), dict, f"{path}: between_worst")
    for cell, kinds in data["between_worst"].items():
        of_type(kinds, dict, f"{path}: between_worst.{cell}")
        for kind, share in kinds.items():
            finite(share, f"{path}: between_worst.{cell}.{kind}")
    return data


def read_agreement(path):
    data = require(read_json(path, "agreement"), AGREEMENT_KEYS, path)
    finite(data["bound_share"], f"{path}: bound_share")
    finite(data["bound_floor_ns"], f"{path}: bound_floor_ns")
    of_type(data["passed"], bool, f"{path}: passed")
    of_type(data["failures"], list, f"{path}: failures")
    of_type(data["entries"], list, f"{path}: entries")
    require(data["parts"], PARTS, f"{path}: parts")
    for k, entry in enumerate(data["entries"]):
        where = f"{path}: entries[{k}]"
        require(entry, COMPARED_KEYS, where)
        read_names(entry, where)
        finite(entry["slew_ns"], f"{where}.slew_ns")
        finite(entry["load_pf"], f"{where}.load_pf")
        if entry["part"] not in PARTS:
            raise SigmaReportError(f"{where}: part {entry['part']!r} is none of {', '.join(PARTS)}")
        if entry["table"] not in sigma_proof.OCV_KINDS:
            raise SigmaReportError(f"{where}: table {entry['table']!r} is no ocv_sigma table")
        of_type(entry["miss"], bool, f"{where}.miss")
        for key in ("written_ns", "reference_ns", "share"):
            if entry[key] is not None:
                finite(entry[key], f"{where}.{key}")
        if entry["share"] is not None and (entry["written_ns"] is None or entry["reference_ns"] is None):
            raise SigmaReportError(f"{where}: a share without both sigmas")
    for part in PARTS:
        counted = require(data["parts"][part], PART_KEYS, f"{path}: parts.{part}")
        entries = [e for e in data["entries"] if e["part"] == part]
        found = (sum(1 for e in entries if e["share"] is not None), sum(1 for e in entries if e["miss"]))
        if (counted["compared"], counted["misses"]) != found:
            raise SigmaReportError(f"{path}: parts.{part} counts {counted['compared']} compared and "
                                   f"{counted['misses']} misses, its entries {found[0]} and {found[1]}")
    return data


# figures

def relative_pct(written, reference, where=""):
    if reference == 0:
        raise SigmaReportError(f"{where}: a reference sigma of 0 leaves the relative error undefined")
    return 100.0 * (written - reference) / reference


def greatest(items, measure):
    """The item with the greatest measure; the first of equals."""
    if not items:
        raise SigmaReportError("the greatest of no entries")
    return max(items, key=measure)


def compared(entries, part):
    return [e for e in entries if e["part"] == part and e["share"] is not None]


def where(entry):
    fields = {k: entry[k] for k in ("part", "cell", "pin", "related_pin", "timing_sense", "when", "state",
                                    "table", "slew_ns", "load_pf")}
    return sigma_proof.Entry(**fields).where()


def absolute_pct(entry):
    return abs(relative_pct(entry["written_ns"], entry["reference_ns"], where(entry)))


def unateness(timing_sense):
    return "unate" if timing_sense in UNATE_SENSES else "non-unate"


def arc_class(table, timing_sense):
    """cell_rise (unate): the class of an entry by its table (rise or fall, delay or slew) and its group's sense."""
    table = table.removeprefix("ocv_sigma_")
    if table not in TABLES:
        raise SigmaReportError(f"table {table!r} is none of {', '.join(TABLES)}")
    return f"{table} ({unateness(timing_sense)})"


def class_errors(entries):
    """{class: [(written - reference) / reference in percent]}, every class listed in order."""
    found = {name: [] for name in CLASSES}
    for entry in entries:
        found[arc_class(entry["table"], entry["timing_sense"])].append(
            relative_pct(entry["written_ns"], entry["reference_ns"], where(entry)))
    return found


def state_name(entry):
    arc = f"{kit.short_name(entry['cell'])} {entry['related_pin']}->{entry['pin']} {entry['timing_sense']}"
    return arc + (f" when {entry['when']}" if entry["when"] else "")


def residual_rows(entries):
    """(arc state, entries, median share, greatest share, the entry of the greatest) over the library run."""
    arcs = {}
    for entry in entries:
        if entry["library"] is not None:
            arcs.setdefault(state_name(entry), []).append(entry)
    rows = []
    for name, members in arcs.items():
        top = greatest(members, lambda e: e["library"]["residual_share"])
        rows.append((name, len(members), statistics.median(e["library"]["residual_share"] for e in members),
                     top["library"]["residual_share"], top))
    return rows


def beyond(mine, theirs, share=PLAIN_SHARE):
    return abs(mine - theirs) > share * theirs


def sampling_probability(samples_mine, samples_theirs, share=PLAIN_SHARE):
    """P(|s1 - s2| > share s2) for two sample standard deviations of one Gaussian quantity.

    s1^2 / s2^2 follows F(n1 - 1, n2 - 1), so the ratio leaves [1 - share, 1 + share] with the sum of
    both tails.
    """
    dof = (samples_mine - 1, samples_theirs - 1)
    return float(stats.f.sf((1 + share) ** 2, *dof) + stats.f.cdf((1 - share) ** 2, *dof))


def both_runs(entries):
    return [e for e in entries if e["on_grid"] and e["library"] is not None and e["reference"] is not None]


def expected_plain(entries, share=PLAIN_SHARE):
    return sum(sampling_probability(e["library"]["samples"], e["reference"]["samples"], share) for e in entries)


def count_beyond(entries, key, share=PLAIN_SHARE):
    return sum(1 for e in entries if beyond(e["library"][key], e["reference"][key], share))


def median_difference_pct(entries, key):
    return statistics.median(abs(relative_pct(e["library"][key], e["reference"][key], state_name(e)))
                             for e in entries)


# sections

def ps(value_ns):
    return f"{value_ns * 1e3:.4f} ps"


def design_lines(data, agreement):
    library, reference = montecarlo.SEEDS["library"], montecarlo.SEEDS["reference"]
    cells = len(data["devices"])
    devices = sum(len(listed) for listed in data["devices"].values())
    sample = {"ci": "CI's fixed sample of arc states", "committed": "every arc state on the committed axes"}.get(
        data["sample"], "every arc state")
    return [
        "## Design",
        "",
        f"The ocv_sigma tables (LVF) come from the kit's local mismatch at {data['corner']}, in which each "
        f"device's delvto is a normal draw with the sigma of the model expression. A Monte Carlo sample of a "
        f"cell is an ngspice deck with its own seed that measures arc states and sigma points by alter. Each "
        f"round of the sigma axes' refinement adds a deck of the same seed, and the decks of one seed must "
        f"draw the same delvto. An entry's "
        f"sigma is the regression estimate. The entry is fitted over the samples' drawn delvto by least "
        f"squares, and its variance is the sum of each slope squared times its device's model variance, plus "
        f"the residual variance. The library "
        f"run takes seeds {library[0]}-{library[-1]}. M6 compares every written entry with the same estimator "
        f"over seeds {reference[0]}-{reference[-1]}, and passes an entry within "
        f"{agreement['bound_share']:.0%} of the reference sigma or {agreement['bound_floor_ns'] * 1e3:g} ps, "
        f"whichever is larger.",
        "",
        f"This run covers {sample} of {cells} cells with {devices} devices.",
    ]


def agreement_row(part, entries, counted):
    found = compared(entries, part)
    if not found:
        return f"| {PARTS[part]} | 0 | {counted['misses']} | none | | | |"
    worst = greatest(found, lambda e: e["share"])
    return (f"| {PARTS[part]} | {len(found)} | {counted['misses']} | {where(worst)} | {ps(worst['written_ns'])} "
            f"| {ps(worst['reference_ns'])} | {worst['share']:.3f} |")


def agreement_lines(data, agreement):
    entries = agreement["entries"]
    lines = [
        "## Agreement with the reference run (M6)",
        "",
        f"The check read the ocv_sigma tables of {agreement['lib']} back. On the sigma grid each entry is "
        "compared with the reference run's sigma of the arc state the group holds there. Between sigma "
        "points, at every point that the reference run measured off the table's axes, the written table "
        "is interpolated and compared with the reference run's sigma there. The share is the difference "
        "over M6's bound, so 1 is on the bound.",
        "",
        "| points | entries compared | misses | worst entry | written | reference | share of the bound |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [agreement_row(part, entries, agreement["parts"][part]) for part in PARTS]
    if not compared(entries, "off_grid"):
        if data["sample"] == "ci":
            lines += ["", "CI's sample measures no reference point between sigma points, so the second row is empty."]
        else:
            lines += ["", "The reference run holds no point between sigma points, so the second row is empty."]
    misses = sorted((e for e in entries if e["miss"]), key=lambda e: -math.inf if e["share"] is None else -e["share"])
    if misses:
        lines += ["", f"Misses, the {min(len(misses), MISSES_LISTED)} greatest of {len(misses)}:", "",
                  "| entry | written | reference | share of the bound | reason |", "|---|---|---|---|---|"]
        for e in misses[:MISSES_LISTED]:
            lines.append(f"| {where(e)} | {ps(e['written_ns']) if e['written_ns'] is not None else '-'} "
                         f"| {ps(e['reference_ns']) if e['reference_ns'] is not None else '-'} "
                         f"| {'-' if e['share'] is None else format(e['share'], '.3f')} | {e.get('reason') or ''} |")
    verdict = "M6 passed." if agreement["passed"] else "M6 failed: " + "; ".join(
        map(str, agreement["failures"] or ["an entry misses its bound"])) + "."
    return lines + ["", verdict]


def left_out_tables_lines(data, agreement):
    """The kinds of sigma table the sigma step left out, with the measured reason of each."""
    found = data.get("left_out_tables") or {}
    lines = ["## Sigma tables left out", ""]
    if not isinstance(found, dict):
        raise SigmaReportError(f"left_out_tables is {found!r}, not a map")
    if not found:
        return lines + ["Every timing group written carries all four ocv_sigma tables."]
    skipped = agreement.get("between_points_of_left_out_tables", 0)
    lines += [f"The sigma step checks each table between sigma points before it writes it, with the reference "
              f"run's values at every point it measured off the table's axes and M6's bound, and leaves out a "
              f"kind of table "
              f"(delay or transition) of a cell where any checked point misses. The kinds below are left out "
              f"of every timing group of their cell and stand in signoff/pending; the agreement check above "
              f"compares {skipped} reference values between sigma points fewer for them.", "",
              "| cell and kind | reason, as the sigma step measured it |", "|---|---|"]
    lines += [f"| {name} | {reason} |" for name, reason in sorted(found.items())]
    return lines


def histogram_section(agreement):
    edges = ", ".join(f"{e:g}" for e in ERROR_EDGES_PCT)
    lines = [
        "## Error histograms (M7)",
        "",
        "The error is the written sigma less the reference over the reference, in percent. An entry's class "
        "is its table (rise or fall, delay or slew) and its group's timing sense; a pin with both senses has "
        f"one group a sense, each in its own class. The bins have edges at {edges}, and a bin holds its "
        "lower edge but not its upper one.",
    ]
    for part in PARTS:
        found = compared(agreement["entries"], part)
        if not found:
            continue
        classes = class_errors(found)
        empty = [name for name, values in classes.items() if not values]
        lines += ["", f"### {PARTS[part].capitalize()}", "", "```"]
        for name, values in classes.items():
            if values:
                lines += histogram.histogram_lines(name, values, ERROR_EDGES_PCT) + [""]
        lines[-1] = "```"
        if empty:
            lines += ["", f"No entry falls in {', '.join(empty)}."]
    return lines


def residual_lines(data):
    rows = residual_rows(data["entries"])
    if not rows:
        raise SigmaReportError("no entry has a library run estimate")
    lines = [
        "## Residual share",
        "",
        "The residual share is the part of an entry's variance that the drawn delvto does not explain, from "
        "the library run. It is given per arc state over its entries.",
        "",
        "| arc state | entries | median | greatest | at |",
        "|---|---|---|---|---|",
    ]
    for name, count, median, top, entry in rows:
        lines.append(f"| {name} | {count} | {100 * median:.3f}% | {100 * top:.3f}% | {entry['table']} at "
                     f"{entry['slew_ns']:.6g} ns, {entry['load_pf']:.6g} pF |")
    return lines


def plain_lines(data):
    entries = both_runs(data["entries"])
    if not entries:
        raise SigmaReportError("no sigma-grid entry has estimates of both runs")
    samples = sorted({(e["library"]["samples"], e["reference"]["samples"]) for e in entries})
    probability = ", ".join(f"{100 * sampling_probability(*pair):.2f}% at {pair[0]} and {pair[1]} samples"
                            for pair in samples)
    expected = expected_plain(entries)
    return [
        "## Plain and regression sigma",
        "",
        f"For each sigma-grid entry with estimates of both runs, the two runs' sigmas are said to differ when "
        f"they are more than {PLAIN_SHARE:.0%} of the reference run's apart. For plain sample standard "
        f"deviations of a Gaussian quantity, the squared ratio of the two follows the F distribution, which "
        f"gives the probability of such a difference from sampling alone ({probability}). The regression "
        f"estimate's own sampling error is smaller where the residual share is small, and no such count is "
        f"expected of it.",
        "",
        "| sigma | entries | differ | expected from sampling alone | median difference |",
        "|---|---|---|---|---|",
        f"| sample standard deviation | {len(entries)} | {count_beyond(entries, 'plain_sigma_ns')} | {expected:.1f} "
        f"| {median_difference_pct(entries, 'plain_sigma_ns'):.2f}% |",
        f"| regression | {len(entries)} | {count_beyond(entries, 'sigma_ns')} | | "
        f"{median_difference_pct(entries, 'sigma_ns'):.2f}% |",
    ]


def spread_lines(data):
    lines = [
        "## Drawn delvto against the model",
        "",
        "The drawn delvto of each device kind and size is pooled over its devices and the samples of both "
        "runs, each device about its own mean. Its spread must lie within "
        f"{estimator.SPREAD_SHARE:.0%} of the model expression's sigma.",
        "",
        "| model | w (um) | l (um) | mult | devices | samples | pooled spread | model sigma | ratio | |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for s in data["spreads"]:
        within = estimator.Spread(*(s[key] for key in SPREAD_KEYS[:-1])).within
        lines.append(f"| {s['model']} | {s['w_um']:g} | {s['l_um']:g} | {s['mult']:g} | {s['devices']:g} "
                     f"| {s['samples']:g} | {s['spread_v'] * 1e3:.3f} mV | {s['sigma_v'] * 1e3:.3f} mV "
                     f"| {s['ratio']:.3f} | {'within' if within else 'over'} |")
    return lines


def paper_lines(agreement):
    columns = [(circuit, table, delay) for (circuit, table), delays in PAPER_SIGMA_ERROR_PCT.items()
               for delay in delays]
    everything = [v for delays in PAPER_SIGMA_ERROR_PCT.values() for values in delays.values() for v in values]
    lines = [
        "## The paper's sigma errors",
        "",
        f"Tables 3 and 4 of {PAPER} give the relative error of each delay's sigma, its model against a "
        f"1000-sample Monte Carlo at 25 C, from 1.1 V down to 0.7 V. Over both circuits it runs from "
        f"{min(everything):g}% to {max(everything):g}%.",
        "",
        "| supply (V) | " + " | ".join(f"{circuit} {delay} ({table})" for circuit, table, delay in columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    for k, volts in enumerate(PAPER_VOLTAGES):
        lines.append(f"| {volts:.1f} | " + " | ".join(
            f"{PAPER_SIGMA_ERROR_PCT[circuit, table][delay][k]:g}%" for circuit, table, delay in columns) + " |")
    lines += ["", "Ours, |written - reference| / reference over the entries M6 compared:", "",
              "| points | entries | median | worst | worst entry |", "|---|---|---|---|---|"]
    for part in PARTS:
        found = compared(agreement["entries"], part)
        if not found:
            continue
        worst = greatest(found, absolute_pct)
        lines.append(f"| {PARTS[part]} | {len(found)} | {statistics.median(map(absolute_pct, found)):.2f}% "
                     f"| {absolute_pct(worst):.2f}% | {where(worst)} |")
    lines += ["", "The figures are not the same measure. The paper's error is a closed-form model against Monte "
              "Carlo over supplies, for whole pipeline delays. Ours is between two Monte Carlo runs of the same "
              "estimator on different seeds, per table entry, at one corner."]
    return lines


def read_points(values, where):
    of_type(values, list, where)
    return [finite(value, f"{where}[{n}]") for n, value in enumerate(values)]


def read_round(entry, where):
    require(entry, LOG_KEYS, where)
    for key in ("round", "judged", "final_centres"):
        of_type(entry[key], int, f"{where}.{key}")
    of_type(entry["check"], bool, f"{where}.check")
    finite(entry["worst_share"], f"{where}.worst_share")
    read_points(entry["slews_added"], f"{where}.slews_added")
    read_points(entry["loads_added"], f"{where}.loads_added")
    of_type(entry["misses"], list, f"{where}.misses")
    for m, miss in enumerate(entry["misses"]):
        require(miss, MISS_KEYS, f"{where}.misses[{m}]")
        of_type(miss["kind"], str, f"{where}.misses[{m}].kind")
        for key in MISS_KEYS[1:]:
            finite(miss[key], f"{where}.misses[{m}].{key}")


def read_refinement(arc, where):
    """The rounds of one arc of a refining sample: its log per kind, its grown NLDM axes and its final
    centres."""
    require(arc, REFINED_KEYS, where)
    of_type(arc["rounds"], int, f"{where}.rounds")
    of_type(arc["log"], dict, f"{where}.log")
    for kind, log in arc["log"].items():
        if kind not in sigma_grid.KINDS:
            raise SigmaReportError(f"{where}.log: kind {kind!r} is neither delay nor transition")
        of_type(log, list, f"{where}.log.{kind}")
        for n, entry in enumerate(log):
            read_round(entry, f"{where}.log.{kind}[{n}]")
    if not isinstance(arc["nldm_axes"], list) or len(arc["nldm_axes"]) != 2:
        raise SigmaReportError(f"{where}.nldm_axes: {arc['nldm_axes']!r} is not a slew and a load axis")
    for n, axis in enumerate(arc["nldm_axes"]):
        read_points(axis, f"{where}.nldm_axes[{n}]")
    of_type(arc["nldm_added"], list, f"{where}.nldm_added")
    for n, added in enumerate(arc["nldm_added"]):
        require(added, ("round", "slews", "loads"), f"{where}.nldm_added[{n}]")
        of_type(added["round"], int, f"{where}.nldm_added[{n}].round")
        read_points(added["slews"], f"{where}.nldm_added[{n}].slews")
        read_points(added["loads"], f"{where}.nldm_added[{n}].loads")
    of_type(arc["final_centres"], list, f"{where}.final_centres")
    for n, centre in enumerate(arc["final_centres"]):
        if len(read_points(centre, f"{where}.final_centres[{n}]")) != 2:
            raise SigmaReportError(f"{where}.final_centres[{n}]: {centre!r} is not a slew and a load")


def read_grown(found, where):
    grown = require(found, ("cells", "cpu_s"), where)
    of_type(grown["cells"], list, f"{where}.cells")
    for n, name in enumerate(grown["cells"]):
        if not isinstance(name, str) or not name:
            raise SigmaReportError(f"{where}.cells[{n}]: {name!r} is not a cell name")
    of_type(grown["cpu_s"], dict, f"{where}.cpu_s")
    for phase, seconds in grown["cpu_s"].items():
        finite(seconds, f"{where}.cpu_s.{phase}")


def read_montecarlo(path, data):
    """The Monte Carlo run's file: its arcs' sigma axes, with each arc's rounds where it refined, and
    the worker CPU seconds per run and cell."""
    found = require(read_json(path, "Monte Carlo"), ("sample", "run", "arcs", "cell_cpu_s"), path)
    if (found["sample"], found["run"]) != (data["sample"], data["run"]):
        raise SigmaReportError(f"{path}: holds the Monte Carlo run {found['run']!r} ({found['sample']} sample), "
                               f"and the sigma file {data['run']!r} ({data['sample']} sample)")
    of_type(found["arcs"], list, f"{path}: arcs")
    of_type(found["cell_cpu_s"], dict, f"{path}: cell_cpu_s")
    for run, cells in found["cell_cpu_s"].items():
        of_type(cells, dict, f"{path}: cell_cpu_s.{run}")
        for cell, value in cells.items():
            finite(value, f"{path}: cell_cpu_s.{run}.{cell}")
    for k, arc in enumerate(found["arcs"]):
        where = f"{path}: arcs[{k}]"
        require(arc, ("cell", "arc", "axes", "states"), where)
        of_type(arc["axes"], dict, f"{where}.axes")
        of_type(arc["states"], list, f"{where}.states")
        for kind, axes in arc["axes"].items():
            if kind not in ("delay", "transition") or not isinstance(axes, list) or len(axes) != 2 \
                    or not all(isinstance(axis, list) and axis for axis in axes):
                raise SigmaReportError(f"{where}: {kind} axes {axes!r}")
        if found["sample"] in REFINED:
            read_refinement(arc, where)
    if found["sample"] in REFINED:
        read_grown(require(found, ("nldm_grown",), path)["nldm_grown"], f"{path}: nldm_grown")
    return found


def cell_arcs(montecarlo_run):
    """{(cell's short name, kind): [arc]} over every arc and kind of sigma table, in order."""
    found = {}
    for arc in montecarlo_run["arcs"]:
        for kind in arc["axes"]:
            found.setdefault((kit.short_name(arc["cell"]), kind), []).append(arc)
    return dict(sorted(found.items()))


def share_text(value):
    return "-" if value is None else f"{value:.3f}"


def between_worst(data, cell, kind, sigma_path):
    """The sigma step's worst share of M6's bound between sigma points; None for a cell left out."""
    if cell in data["left_out"]:
        return None
    found = data["between_worst"].get(cell, {}).get(kind)
    if found is None:
        raise SigmaReportError(f"{sigma_path}: between_worst has no {kind} worst for {cell}")
    return found


def points_table_lines(montecarlo_run, data, sigma_path):
    refined = montecarlo_run["sample"] in REFINED
    lines = ["| cell | kind | arcs | states | base points | points | added | rounds | loop's last worst "
             "| sigma step's worst between points |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, kind), arcs in cell_arcs(montecarlo_run).items():
        states = [len(arc["states"]) for arc in arcs]
        points = sum(n * len(arc["axes"][kind][0]) * len(arc["axes"][kind][1]) for n, arc in zip(states, arcs))
        base = 16 * sum(states)
        if refined:
            logs = [arc["log"].get(kind, []) for arc in arcs]
            rounds = max(map(len, logs))
            worst = max((log[-1]["worst_share"] for log in logs if log), default=None)
            between = between_worst(data, cell, kind, sigma_path)
        else:
            rounds, worst, between = "-", None, None
        lines.append(f"| {cell} | {kind} | {len(arcs)} | {sum(states)} | {base} | {points} | {points - base} "
                     f"| {rounds} | {share_text(worst)} | {share_text(between)} |")
    return lines


def rounds_lines(montecarlo_run):
    rows = cell_arcs(montecarlo_run)
    last = max((entry["round"] for arcs in rows.values() for arc in arcs for log in arc["log"].values()
                for entry in log), default=0)
    columns = ["cell", "kind"] + [f"round {r}" for r in range(1, last + 1)] + ["judging round"]
    lines = ["### Rounds", "",
             "Points added to the sigma axes in each round, new slews and new loads together, summed over the "
             "cell's arcs. A round that ran for none of the cell's arcs is shown as '-'.", "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for (cell, kind), arcs in rows.items():
        added, judging = {}, set()
        for arc in arcs:
            for entry in arc["log"].get(kind, []):
                added[entry["round"]] = added.get(entry["round"], 0) + len(entry["slews_added"]) \
                    + len(entry["loads_added"])
                if entry["check"]:
                    judging.add(entry["round"])
        counts = [str(added.get(r, "-")) for r in range(1, last + 1)]
        lines.append("| " + " | ".join([cell, kind] + counts + [", ".join(map(str, sorted(judging))) or "-"]) + " |")
    return lines


def final_misses(log, adding_only=False):
    """The distinct final centres (slew, load) that missed in the rounds of one kind's log."""
    return {(miss["slew_ns"], miss["load_pf"]) for entry in log if not (adding_only and entry["check"])
            for miss in entry["misses"] if miss["kind"] == "final"}


def centre_counts(arc, kind):
    """(centres measured that count for the kind, centres that missed) of one arc."""
    slews, loads = arc["axes"][kind]
    log = arc["log"].get(kind, [])
    added = final_misses(log, adding_only=True)
    centres = [tuple(centre) for centre in arc["final_centres"]]
    measured = sum(1 for s, c in centres if s not in slews or c not in loads or (s, c) in added)
    return measured, len(final_misses(log))


def centres_lines(montecarlo_run):
    lines = ["### Centres of final cells", "",
             "The reference run measures the centre of every final cell of either kind, and each kind's "
             "table is judged there. A centre counts for a kind while it lies off the kind's axes, and still "
             "counts once it has joined them. The misses are the distinct centres that missed in any round, the "
             "judging round included.", "",
             "| cell | kind | centres measured | centres missed |", "|---|---|---|---|"]
    for (cell, kind), arcs in cell_arcs(montecarlo_run).items():
        counts = [centre_counts(arc, kind) for arc in arcs]
        lines.append(f"| {cell} | {kind} | {sum(c[0] for c in counts)} | {sum(c[1] for c in counts)} |")
    grown = montecarlo_run["nldm_grown"]
    afresh = {kit.short_name(name) for name in grown["cells"]}
    added = {}
    for arc in montecarlo_run["arcs"]:
        points = sum(len(entry["slews"]) + len(entry["loads"]) for entry in arc["nldm_added"])
        added[kit.short_name(arc["cell"])] = added.get(kit.short_name(arc["cell"]), 0) + points
    lines += ["", "The NLDM axes are the arc's, shared by both kinds, so their new slews and loads are counted "
              "per cell:", "", "| cell | NLDM points added | measured afresh |", "|---|---|---|"]
    lines += [f"| {cell} | {points} | {'yes' if cell in afresh else 'no'} |"
              for cell, points in sorted(added.items())]
    if not grown["cells"]:
        return lines + ["", "No NLDM axis grew, and no cell was measured afresh."]
    lines += ["", "The cells marked yes were measured afresh on their grown NLDM axes, in these worker CPU "
              "seconds:", "", "| phase | worker CPU s |", "|---|---|"]
    lines += [f"| {phase} | {seconds:.0f} |" for phase, seconds in grown["cpu_s"].items()]
    return lines + [f"| all | {sum(grown['cpu_s'].values()):.0f} |"]


def near(value, named):
    return abs(value - named) <= NAMED_MATCH * abs(named)


def named_reference(data, slew_ns, load_pf, where, sigma_path):
    """The sigma file's record of the named point, nearest of those within NAMED_MATCH; None where a
    committed sample's library run measured the point on its sigma axes and its reference run did not."""
    records = [e for e in data["entries"] if (e["cell"], e["related_pin"], e["pin"], e["table"]) == NAMED_ARC
               and near(e["slew_ns"], slew_ns) and near(e["load_pf"], load_pf)]
    found = [e for e in records if e["reference"] is not None]
    if not found:
        if data["sample"] == "committed" and any(e["on_grid"] and e["library"] is not None for e in records):
            return None
        raise SigmaReportError(f"{sigma_path}: no reference sigma of {where}")
    return min(found, key=lambda e: abs(e["slew_ns"] / slew_ns - 1) + abs(e["load_pf"] / load_pf - 1))


def named_compared(agreement, record, where, agreement_path):
    """M6's entry of the named point in the part the record's place gives (sigma grid or between)."""
    part = "grid" if record["on_grid"] else "off_grid"
    cell, related, pin, table = NAMED_ARC
    for entry in agreement["entries"]:
        if (entry["part"], entry["cell"], entry["related_pin"], entry["pin"], entry["table"]) == \
                (part, cell, related, pin, f"ocv_sigma_{table}") and entry["share"] is not None \
                and sigma_proof.same(entry["slew_ns"], record["slew_ns"]) \
                and sigma_proof.same(entry["load_pf"], record["load_pf"]):
            return entry
    raise SigmaReportError(f"{agreement_path}: M6 compared no {PARTS[part]} entry of {where}")


def left_out_table(data, montecarlo_run, sigma_path, montecarlo_path):
    """The named arc's table of a kind the sigma step left out of the file, as the step judged it: the
    library run's sigma on the arc's final axes of that kind."""
    cell, related, pin, table = NAMED_ARC
    arc = next((a for a in montecarlo_run["arcs"] if a["cell"] == cell and a["arc"][:2] == [related, pin]), None)
    if arc is None or "transition" not in arc["axes"]:
        raise SigmaReportError(f"{montecarlo_path}: no transition sigma axes of {kit.short_name(cell)} {related}->{pin}")
    slews, loads = arc["axes"]["transition"]
    library = {(e["slew_ns"], e["load_pf"]): e["library"]["sigma_ns"] for e in data["entries"]
               if (e["cell"], e["related_pin"], e["pin"], e["table"]) == NAMED_ARC and e["on_grid"]
               and e["library"] is not None}
    missing = [(s, c) for s in slews for c in loads if (s, c) not in library]
    if missing:
        raise SigmaReportError(f"{sigma_path}: no library sigma of {kit.short_name(cell)} {related}->{pin} {table} "
                               f"at {missing[0][0]:g} ns, {missing[0][1]:g} pF on its transition axes")
    return Table(slews, loads, [[library[(s, c)] for c in loads] for s in slews])


def named_point_lines(data, agreement, montecarlo_run, paths):
    sigma_path, agreement_path, montecarlo_path = paths
    cell, related, pin, table = NAMED_ARC
    arc = f"{kit.short_name(cell)} {related}->{pin}, ocv_sigma_{table}"
    lines = ["### Points named by the review", ""]
    if data["sample"] == "ci":
        return lines + [f"CI's sample does not measure the two points of {arc} listed in a refining sample."]
    left_out = f"{kit.short_name(cell)}/transition" in (data.get("left_out_tables") or {})
    lines += [f"Two points of {arc} are listed on their own. Each is found in the reference run by its slew "
              f"and load within {NAMED_MATCH:.1%}, and the written table is read there as M6 reads it."]
    if left_out:
        lines[-1] += (f" The sigma step left {kit.short_name(cell)}'s transition sigma out of the file, so the "
                      f"table read is the one it judged, the library run's sigma on the final axes.")
    lines += ["", "| point | place | written | reference | share of the bound |", "|---|---|---|---|---|"]
    unmeasured = False
    for slew_ns, load_pf in NAMED_POINTS:
        where = f"{arc} at {slew_ns:g} ns, {load_pf * 1e3:g} fF"
        record = named_reference(data, slew_ns, load_pf, where, sigma_path)
        if record is None:
            lines.append(f"| {slew_ns:g} ns, {load_pf:g} pF | on the sigma axes, not measured by the reference run "
                         f"| - | - | - |")
            unmeasured = True
            continue
        reference_ns = record["reference"]["sigma_ns"]
        place = "on the sigma axes" if record["on_grid"] else "between sigma points"
        if left_out:
            written_ns = left_out_table(data, montecarlo_run, sigma_path, montecarlo_path).lookup(
                record["slew_ns"], record["load_pf"])
            share = abs(written_ns - reference_ns) / sigma_proof.bound_ns(reference_ns)
            place += ", left out of the file"
        else:
            entry = named_compared(agreement, record, where, agreement_path)
            if not sigma_proof.same(entry["reference_ns"], reference_ns):
                raise SigmaReportError(f"{agreement_path}: the reference sigma of {where} is "
                                       f"{ps(entry['reference_ns'])}, and {sigma_path} holds {ps(reference_ns)}")
            written_ns, share = entry["written_ns"], entry["share"]
        lines.append(f"| {record['slew_ns']:.10g} ns, {record['load_pf']:.10g} pF | {place} "
                     f"| {ps(written_ns)} | {ps(reference_ns)} | {share:.3f} |")
    if unmeasured:
        lines += ["", "A committed sample's reference run measures the base points and the centres of final cells "
                  "only, so a named point that is neither has no reference value in this run and is not compared."]
    return lines


def cpu_lines(montecarlo_run):
    cpu = montecarlo_run["cell_cpu_s"]
    cells = sorted({cell for run in cpu.values() for cell in run})
    lines = ["Worker CPU seconds of the sample decks measured in this run (decks taken from the cache count "
             "nothing):", "", "| cell | " + " | ".join(cpu) + " | both |", "|---|" + "---|" * (len(cpu) + 1)]
    for cell in cells:
        values = [cpu[run].get(cell, 0.0) for run in cpu]
        lines.append(f"| {cell} | " + " | ".join(f"{v:.0f}" for v in values) + f" | {sum(values):.0f} |")
    totals = [sum(run.values()) for run in cpu.values()]
    return lines + ["| all | " + " | ".join(f"{v:.0f}" for v in totals) + f" | {sum(totals):.0f} |"]


def axes_lines(montecarlo_run, data, agreement, paths):
    """Points per cell and kind of sigma table, the rounds that added them, the centres of final
    cells, and two named points of inv_1."""
    lines = ["## Sigma axes", ""]
    if montecarlo_run["sample"] == "all":
        lines += [
            "Each arc's sigma axes start from every other point of the header's grid (4x4) and are refined "
            "per kind of table, delay for ocv_sigma_cell_rise and ocv_sigma_cell_fall and transition for the "
            "two transition tables. In each round the reference run measures the midpoints of the intervals "
            "not split yet, taken from the arc's own NLDM axes. Each round then judges each kind's table at "
            "every point the reference run has measured off that kind's axes so far, which includes both "
            "kinds' midpoints and the grid points of the other kind. Where the library run's table, "
            f"interpolated there, misses M6 by more than {sigma_grid.REFINE_SHARE:g} of its bound, the point's "
            f"coordinates that are not on the kind's axes join them. At most {sigma_grid.MAX_ROUNDS} rounds "
            "add points, and one more only judges.",
            "",
            "A cell of a table is final when one of its intervals holds no point of the NLDM axis inside. The "
            "reference run measures the centre of each final cell, the arithmetic middle of both intervals, "
            "and a centre that misses adds its slew and load to the kind's axes and as new rows and columns "
            "to the arc's NLDM axes. The cell is then measured afresh on the grown NLDM axes.",
            "",
            "Points are counted per arc state (each state's table has the axes of its arc) and summed over a "
            "cell's states. The last two columns are the worst miss of the loop's last round over the cell's "
            "arcs and the worst the sigma step found between sigma points in the tables it wrote, both as a "
            "share of M6's bound. Both judge the final tables at the same points.", ""]
    elif montecarlo_run["sample"] == "committed":
        lines += [
            "This run measures every arc state on the sigma axes of the committed library, the kinds of table it "
            "writes only. The library run measures every point of those axes, the reference run the base points "
            "(every other point of the header's grid) of each state and the centre of every final cell, a cell "
            "one of whose intervals holds no point of the NLDM axis inside, at the arithmetic middle of such an "
            "interval. Where the library run's table, interpolated at a centre, misses M6 by more than "
            f"{sigma_grid.REFINE_SHARE:g} of its bound, the centre's slew and load join the kind's axes and, as "
            "new rows and columns measured afresh, the arc's NLDM axes; the reference run then measures the "
            f"centres of the new final cells. At most {sigma_grid.MAX_ROUNDS} rounds add points, and one more only "
            "judges.",
            "",
            "Points are counted per arc state and summed over a cell's states. The last two columns are the "
            "worst miss of the loop's last round over the cell's arcs and the worst the sigma step found between "
            "sigma points in the tables it wrote, both as a share of M6's bound.", ""]
    else:
        lines += ["CI measures its sample on the sigma axes of the committed library and does not refine them. The "
                  "library run measures every point of those axes, the reference run the base points (every other "
                  "point of the header's grid) of each state.", ""]
    lines += points_table_lines(montecarlo_run, data, paths[0]) + [""] + cpu_lines(montecarlo_run) + [""]
    if montecarlo_run["sample"] in REFINED:
        lines += rounds_lines(montecarlo_run) + [""] + centres_lines(montecarlo_run) + [""]
    return lines + named_point_lines(data, agreement, montecarlo_run, paths)


def left_out_lines(data):
    lines = ["## Left out and missing samples", ""]
    if not data["left_out"] and not data["missing_samples"]:
        return lines + ["No cell was left out, and every sample deck gave its sample."]
    if data["left_out"]:
        lines += [f"{len(data['left_out'])} cells are left out of the sigma tables:", ""]
        lines += [f"- {cell}: {reason}" for cell, reason in sorted(data["left_out"].items())]
        lines.append("")
    if data["missing_samples"]:
        lines += ["Sample decks that gave no sample, by run and cell:", "",
                  "| run and cell | missing | seeds |", "|---|---|---|"]
        for name, seeds in sorted(data["missing_samples"].items()):
            lines.append(f"| {name} | {len(seeds)} | {', '.join(map(str, seeds))} |")
    return lines


def report_text(sigma_path, agreement_path, montecarlo_path, command):
    data = read_sigma(sigma_path)
    agreement = read_agreement(agreement_path)
    montecarlo_run = read_montecarlo(montecarlo_path, data)
    if agreement["run"] != data["run"]:
        raise SigmaReportError(f"{agreement_path}: checks the Monte Carlo run {agreement['run']!r}, and "
                               f"{sigma_path} holds {data['run']!r}")
    run = runs.this_run(command)
    lines = [
        "<!-- written by `kerrow report sigma` (kerrow/report/sigma.py); rerun it rather than edit -->",
        f"# Sigma tables at {data['corner']}",
        "",
        f"Run: this report was written by {run.sentence()}. Its figures come from the Monte Carlo run "
        f"{data['run']}, {data['sample']} sample, as {sigma_path} holds it, and from M6's check of that run in "
        f"{agreement_path}. The paper's figures are the paper's own.",
        "",
    ]
    for section in (design_lines(data, agreement),
                    axes_lines(montecarlo_run, data, agreement, (sigma_path, agreement_path, montecarlo_path)),
                    agreement_lines(data, agreement),
                    left_out_tables_lines(data, agreement), histogram_section(agreement),
                    residual_lines(data), plain_lines(data), spread_lines(data), paper_lines(agreement),
                    left_out_lines(data)):
        lines += section + [""]
    return "\n".join(lines[:-1]) + "\n", data, agreement


def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(args):
    """kerrow report sigma: exit status 0 with the report written, else 1 and nothing written."""
    command = args.run or shlex.join(["kerrow", "report", "sigma", "--sigma", str(args.sigma),
                                      "--agreement", str(args.agreement), "--out", str(args.out)])
    try:
        text, data, agreement = report_text(args.sigma, args.agreement, args.montecarlo, command)
    except (SigmaReportError, runs.RunError, histogram.HistogramError) as error:
        print(f"report sigma: FAIL: {error}", file=sys.stderr)
        return 1
    write_whole(args.out, text)
    grid = agreement["parts"]["grid"]
    print(f"report sigma {data['corner']}: {grid['compared']} sigma-grid entries compared, {grid['misses']} "
          f"misses (M6 {'passed' if agreement['passed'] else 'failed'})")
    print(f"report sigma: wrote {args.out}")
    return 0
