import json
import statistics
from pathlib import Path

from kerrow.report import histogram
from kerrow.studies import devices, unified_delay
from kerrow.studies.reference import FANOUT, FIT_SUPPLIES_V, PLAYBACK_SUPPLIES_V, SETTLED_SHARE, MAX_PASSES

PAPER = "the bundled-data statistical timing paper (IET Computers & Digital Techniques, 2026)"
# relative error of the mean delay, |PM - MC| / MC in percent, at 1.1 V down to 0.7 V, 25 C
PAPER_VOLTAGES = (1.1, 1.0, 0.9, 0.8, 0.7)
PAPER_MEAN_ERROR_PCT = {
    ("Click", "Table 3"): {"Dclmin": (1.30, 1.65, 1.94, 2.13, 2.79), "Dclmax": (0.93, 1.15, 1.45, 2.18, 2.83),
                           "T1": (1.00, 1.65, 1.98, 2.43, 2.99)},
    ("SRBDHF", "Table 4"): {"Dclmin": (1.12, 1.44, 1.67, 2.13, 2.45), "Dclmax": (1.15, 1.74, 1.88, 2.43, 2.86),
                            "De": (1.55, 1.74, 1.98, 2.63, 3.17)},
}
# the paper's process (Section 5.1, Table 2): nominal thresholds of its 90 nm devices
PAPER_VTH_V = {"nfet_01v8": 0.2715, "pfet_01v8_hvt": 0.188}
ERROR_EDGES_PCT = (-50, -25, -10, -5, -2, 0, 2, 5, 10, 25, 50)
# an Esat L beyond this many volts leaves the numerator at VDD (1 + ln 2) over the whole supply range
UNBOUNDED_ESAT_L_V = 100.0
DEVICE_KEYS = ("vth_v", "vth_ngspice_v", "swing_mv_per_decade", "s_v", "threshold_current_a", "drain_v")
RECORD_KEYS = ("cell", "arc", "when", "edge", "temp_c", "points")


class SupplyReportError(ValueError):
    """A study file that lacks what the report prints."""


def pct(value):
    return f"{100 * value:+.1f}"


def esat_text(value):
    return f"> {UNBOUNDED_ESAT_L_V:g}" if value > UNBOUNDED_ESAT_L_V else f"{value:.3f}"


def device_lines(device_file):
    lines = ["| device | w x l (um) | T (C) | Vth, constant current (V) | ngspice vth there (V) | swing (mV/decade) "
             "| S (mV) | the paper's Vth (V) |", "|---|---|---|---|---|---|---|---|"]
    for kind in devices.KINDS:
        w, l = device_file["sizes"][kind]
        for temp in devices.TEMPERATURES_C:
            d = device_file["devices"][kind][f"{temp:g}"]
            lines.append(f"| sky130_fd_pr__{kind} | {w:g} x {l:g} | {temp:g} | {d['vth_v']:.3f} | "
                         f"{d['vth_ngspice_v']:.3f} | {d['swing_mv_per_decade']:.1f} | {1e3 * d['s_v']:.1f} | "
                         f"{PAPER_VTH_V[kind]:g} |")
    first = device_file["devices"][devices.KINDS[0]][f"{devices.TEMPERATURES_C[0]:g}"]
    return lines, first


def reference_lines(records):
    supplies = sorted(FIT_SUPPLIES_V + PLAYBACK_SUPPLIES_V, reverse=True)
    head = "| arc | when | edge | T (C) | FO4 load at 1.80 V (fF) | " + " | ".join(f"{v:.2f} V" for v in supplies) + " |"
    lines = [head, "|" + "---|" * (5 + len(supplies))]
    for r in records:
        at = {p["vdd"]: p for p in r["points"]}
        cells = [f"{1e3 * at[v]['slew_ns']:.4g} / {1e3 * at[v]['delay_ns']:.4g}" for v in supplies]
        lines.append(f"| {r['arc']} | {r['when'] or '-'} | {r['edge']} | {r['temp_c']:g} | "
                     f"{1e3 * at[supplies[0]]['load_pf']:.2f} | " + " | ".join(cells) + " |")
    return lines


def fit_lines(records):
    lines = ["| arc | edge | T (C) | stage | device | K (ps/V) | Esat L (V) | stage residual at "
             + ", ".join(f"{v:.2f}" for v in FIT_SUPPLIES_V) + " V (%) | arc residual (%) | playback at "
             + ", ".join(f"{v:.2f}" for v in PLAYBACK_SUPPLIES_V) + " V (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        if "failed" in r:
            lines.append(f"| {r['arc']} | {r['edge']} | {r['temp_c']:g} | no fit: {r['failed']} | | | | | | |")
            continue
        for k, s in enumerate(r["stages"]):
            tail = ["", ""]
            if k == 0:
                tail = [", ".join(pct(e) for e in r["arc_residuals"]),
                        ", ".join(pct(p["error"]) for p in r["playback"])]
            lines.append(f"| {r['arc'] if k == 0 else ''} | {r['edge'] if k == 0 else ''} | "
                         f"{r['temp_c']:g} | {s['node']} | {s['kind']} | {s['k_ps_per_v']:.1f} | "
                         f"{esat_text(s['esat_l_v'])} | {', '.join(pct(e) for e in s['residuals'])} | "
                         f"{tail[0]} | {tail[1]} |")
    return lines


def playback_errors(records, edge, vdd=None, temp_c=None):
    return {(r["arc"], r["temp_c"], p["vdd"]): p["error"] for r in records
            if r["edge"] == edge and "playback" in r and (temp_c is None or r["temp_c"] == temp_c)
            for p in r["playback"] if vdd is None or p["vdd"] == vdd}


def summary_lines(records):
    lines = ["| class | supply (V) | T (C) | points | median error (%) | worst error (%) | worst at |",
             "|---|---|---|---|---|---|---|"]
    for edge in ("rise", "fall"):
        for vdd in PLAYBACK_SUPPLIES_V:
            for temp in (None,) + devices.TEMPERATURES_C:
                errors = playback_errors(records, edge, vdd, temp)
                if not errors:
                    continue
                (arc, at_temp, _), worst = unified_delay.worst(errors)
                lines.append(f"| {edge} | {vdd:.2f} | {'all' if temp is None else f'{temp:g}'} | {len(errors)} | "
                             f"{pct(statistics.median(errors.values()))} | {pct(worst)} | {arc}, {at_temp:g} C |")
    return lines


def histogram_block(records):
    lines = []
    for edge in ("rise", "fall"):
        errors = playback_errors(records, edge)
        if errors:
            lines += histogram.histogram_lines(f"playback error (%), cell_{edge} arcs, all supplies and temperatures",
                                               [100 * e for e in errors.values()], ERROR_EDGES_PCT) + [""]
    return ["```"] + lines[:-1] + ["```"] if lines else ["No arc has a fit to play back."]


def largest(errors):
    return max(errors, key=abs)


def stage_lines(records):
    """Arcs through more than one stage: the slowdown from 1.80 to 1.00 V, the last stage's share, and
    the worst errors of the summed stages beside one fit of the whole arc with its output's device."""
    lines = ["| arc | edge | T (C) | stages | delay 1.80 V (ps) | delay 1.00 V (ps) | slowdown | last stage's share "
             "at 1.00 V | worst residual, stages summed / output device alone (%) | worst playback, stages summed "
             "/ output device alone (%) |", "|" + "---|" * 10]
    for r in records:
        at = {p["vdd"]: p for p in r["points"]}
        stages = at[1.80]["stages"]
        if len(stages) < 2:
            continue
        low = at[1.00]
        alone = r.get("output_device_only", {})
        if "playback" in r and "residuals" in alone:
            residual = f"{pct(largest(r['arc_residuals']))} / {pct(largest(alone['residuals']))}"
            playback = (f"{pct(largest([p['error'] for p in r['playback']]))} / "
                        f"{pct(largest([p['error'] for p in alone['playback']]))}")
        else:
            residual = playback = r.get("failed") or alone.get("failed", "")
        lines.append(f"| {r['arc']} | {r['edge']} | {r['temp_c']:g} | "
                     f"{' > '.join(s['node'] + ' (' + s['kind'] + ')' for s in stages)} | {1e3 * at[1.80]['delay_ns']:.1f} | "
                     f"{1e3 * low['delay_ns']:.1f} | {low['delay_ns'] / at[1.80]['delay_ns']:.1f}x | "
                     f"{low['stages'][-1]['delay_ns'] / low['delay_ns']:.2f} | {residual} | {playback} |")
    return lines if len(lines) > 2 else ["No arc of this sample passes through more than one stage."]


def paper_lines():
    lines = ["| circuit | table | delay | " + " | ".join(f"{v:g} V" for v in PAPER_VOLTAGES) + " |",
             "|" + "---|" * (3 + len(PAPER_VOLTAGES))]
    for (circuit, table), rows in PAPER_MEAN_ERROR_PCT.items():
        for name, values in rows.items():
            lines.append(f"| {circuit} | {table} | {name} | " + " | ".join(f"{v:.2f}" for v in values) + " |")
    return lines


def read_json(path, what, keys, fails=SupplyReportError):
    """A study's JSON file holding every key; else `fails` is raised naming the file."""
    path = Path(path)
    if not path.is_file():
        raise fails(f"{path}: no {what} file")
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise fails(f"{path}: garbled {what} file ({error})") from None
    missing = [k for k in keys if not isinstance(found, dict) or k not in found]
    if missing:
        raise fails(f"{path}: the {what} file has no {', '.join(missing)}")
    return found


def read_devices(path):
    """The device table, every kind at every temperature with its figures; else it fails naming the file."""
    found = read_json(path, "device", ("run", "sizes", "devices"))
    for kind in devices.KINDS:
        for temp in devices.TEMPERATURES_C:
            try:
                entry = found["devices"][kind][f"{temp:g}"]
                if not all(isinstance(entry[k], (int, float)) for k in DEVICE_KEYS):
                    raise TypeError("a figure that is not a number")
                w, l = found["sizes"][kind]
                if not all(isinstance(v, (int, float)) and v > 0 for v in (w, l)):
                    raise TypeError(f"size {found['sizes'][kind]!r}")
            except (KeyError, TypeError, ValueError) as error:
                raise SupplyReportError(f"{path}: no usable {kind} at {temp:g} C ({error})") from None
    return found


def read_study(path):
    """The reference points, fits and playback of one sample; else it fails naming the file."""
    found = read_json(path, "reference-point", ("run", "sample", "records"))
    if not isinstance(found["records"], list) or not found["records"]:
        raise SupplyReportError(f"{path}: the reference-point file holds no list of arcs")
    for r in found["records"]:
        reason = record_fault(r)
        if reason:
            raise SupplyReportError(f"{path}: a record {reason}")
    return found


def lacks(record, keys):
    """Why a record is not a dict holding every key, or None."""
    if not isinstance(record, dict):
        return f"is {record!r}"
    missing = [k for k in keys if k not in record]
    return f"lacks {', '.join(missing)}" if missing else None


def record_fault(record):
    """What a study record lacks that the report prints, or None."""
    reason = lacks(record, RECORD_KEYS)
    if reason:
        return reason
    try:
        at = {p["vdd"]: p for p in record["points"]}
        for vdd in FIT_SUPPLIES_V + PLAYBACK_SUPPLIES_V:
            point = at[vdd]
            for name in ("slew_ns", "delay_ns", "load_pf"):
                float(point[name])
            for stage in point["stages"]:
                stage["node"], stage["kind"], float(stage["delay_ns"])
        if "failed" in record:
            return None
        for name in ("stages", "arc_residuals", "playback"):
            record[name]
        for entry in record["playback"]:
            float(entry["vdd"]), float(entry["error"])
        for stage in record["stages"]:
            float(stage["k_ps_per_v"]), float(stage["esat_l_v"]), [float(e) for e in stage["residuals"]]
    except (KeyError, TypeError, ValueError) as error:
        return f"of {record.get('arc', '?')} lacks or garbles {error}"
    return None


def write(device_path, study_path, out):
    text = render(read_devices(device_path), read_study(study_path))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(args):
    write(args.devices, args.study, args.out)
    print(f"report supply: wrote {args.out}")
    return 0


def render(device_file, study):
    records = study["records"]
    device_table, first = device_lines(device_file)
    unbounded = sum(1 for r in records for s in r.get("stages", []) if s["esat_l_v"] > UNBOUNDED_ESAT_L_V)
    fitted_stages = sum(len(r.get("stages", [])) for r in records)
    unfitted = [r for r in records if "failed" in r]
    lines = [
        "# Supply study: Eq. 1 across supply and temperature",
        "",
        "Generated by `kerrow study supply` (kerrow/studies/supply.py, kerrow/report/supply.py); do not edit.",
        f"Run: {study['run']}; sample `{study['sample']}`.",
        *([] if device_file["run"] == study["run"] else [f"Device figures: {device_file['run']}."]),
        "",
        f"Eq. 1 of {PAPER} (Section 3.1) gives a gate's delay as",
        "Td = K VDD {1 + ln[1 + exp((VDD - Vth)/(Esat L))]} / {ln[1 + exp((VDD - Vth)/(2 S))]}^2.",
        "Vth and S belong to the device that switches a stage's output (the hvt pfet for a rising node, the nfet",
        "for a falling one) and are measured here on the cells' own device sizes. K and Esat L are fitted with",
        f"lmfit per arc, edge and temperature over {', '.join(f'{v:.2f}' for v in FIT_SUPPLIES_V)} V. An arc through",
        "several channel-connected components is timed at each stage's own output node in the same runs, each",
        "stage is fitted with its own device, and the arc's prediction is the sum of its stages, as Eq. 3 sums",
        f"an NMOS and a PMOS term. The fit is played back against direct runs at "
        f"{', '.join(f'{v:.2f}' for v in PLAYBACK_SUPPLIES_V)} V.",
        "",
        "All runs use the kit's tt models. -55 C lies below every corner the kit characterises (its coldest",
        "shipped Liberty is at -40 C), so every figure at -55 C extrapolates the kit's models.",
        "",
        "## Devices",
        "",
        f"Vth is the gate voltage at which the drain current reaches {devices.CURRENT_PER_SQUARE_A / 1e-9:g} nA times"
        f" W/L, at |Vds| = {first['drain_v']:.2f} V with source and body at 0. Beside it stands ngspice's",
        "own vth of the device at the same bias. The swing is the least gate step that multiplies the current by",
        "ten, between that current and six decades below it. S is the swing over ln 10 (n kT/q), the form in",
        "which Eq. 1's denominator runs from weak to strong inversion. The paper's thresholds are its 90 nm",
        "process's nominal values (Section 5.1, Table 2); it gives no swing.",
        "",
        *device_table,
        "",
        "## Reference points",
        "",
        f"Each arc is run at the state whose delay the tt library's group without `when` holds at the arc's FO4",
        f"point there. At each supply and temperature the load is {FANOUT} times the related pin's own",
        "capacitance, measured in that state at that supply and temperature, and the input slew is the output",
        "slew that the same arc and edge give at that load, found by fixed-point iteration. The iteration stops",
        f"once one more pass moves the slew by at most {100 * SETTLED_SHARE:g}%, and fails after {MAX_PASSES} passes.",
        "Each cell gives input slew / delay in ps, thresholds and slew derate of the tt_025C_1v80 header.",
        "At 1.00 V and -55 C the hvt pfet has little or no overdrive, and these points show why the supply study",
        "runs at reference points and not as Liberty.",
        "",
        *reference_lines(records),
        "",
        "## Fits",
        "",
        "The residual of a stage is its Eq. 1 against its own measured delay at each fitted supply, and the arc",
        "residual is the stages' sum against the arc's delay. Playback errors are (Eq. 1 - ngspice) / ngspice.",
        f"Of {fitted_stages} stage fits, {unbounded} run Esat L beyond {UNBOUNDED_ESAT_L_V:g} V. There the fit finds no",
        "velocity saturation within the supplies, the numerator stays at VDD (1 + ln 2), and K alone carries the fit.",
        "",
        *fit_lines(records),
        "",
    ]
    if unfitted:
        lines += [f"{len(unfitted)} arc edges and temperatures have no fit:", ""]
        lines += [f"- {r['arc']} {r['edge']} at {r['temp_c']:g} C: {r['failed']}" for r in unfitted] + [""]
    lines += [
        "## Stages",
        "",
        "Arcs through more than one stage, with the slowdown of the whole arc from 1.80 to 1.00 V and the",
        "last stage's share of the delay at 1.00 V. A stage's delay runs from the crossing of its input to the",
        "crossing of its output, so a slow inner node slows the output stage too. The last two columns set the",
        "summed stages beside one Eq. 1 fitted to the whole arc with the output stage's device alone.",
        "",
        *stage_lines(records),
        "",
        "## Playback",
        "",
        "Errors per arc class (the output edge) at each playback supply, over all temperatures and at each.",
        "0.90 V lies below the fitted supplies, and at -55 C below the hvt pfet's threshold, so its figures test",
        "extrapolation into weak inversion. The -55 C rows also extrapolate the models.",
        "",
        *summary_lines(records),
        "",
        *histogram_block(records),
        "",
        "## The paper's figures",
        "",
        "The paper fits no K or Esat L that it prints. Its Section 5.1 gives the relative error of the mean delay",
        "of its model, which builds on Eq. 1 through Eq. 3, against 1000-sample Monte Carlo for two circuits at",
        "25 C (Tables 3 and 4, in %). These are path delays of a 90 nm process at 1.1 to 0.7 V, not single arcs:",
        "",
        *paper_lines(),
        "",
    ]
    return "\n".join(lines)
