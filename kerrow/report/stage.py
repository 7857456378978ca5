from pathlib import Path

from kerrow.report.supply import PAPER, lacks, read_json

STUDY_KEYS = ("run", "design", "corners", "budget", "arcs", "walk_sigma", "missed", "cpu_s", "wall_s", "history",
              "loads_pf")
PATH_KEYS = ("stage_ns", "walk_ns", "sta_ns", "walk_error", "sta_error", "walk_sta", "arcs")
BUDGET_KEYS = ("setup_edge", "hold_edge", "paths", "errors", "setup_margin_ns", "long_ns", "setup_budget",
               "cycle_ns", "hold_margin_ns", "hold_budget")
SIGMA_KEYS = ("walk_sigma_ns", "walk_plain_sigma_ns", "sta_sigma_ns", "sigma_agreement", "walk_sigma_rho1_ns")
HISTORY_KEYS = ("paths", "totals_ns", "setup_margin_ns", "hold_margin_ns", "setup_budget", "hold_budget")
ARC_KEYS = ("path", "instance", "cell", "related_pin", "pin", "when", "out_edge", "slew_in_ns", "load_pf",
            "library_ns", "direct_ns", "stage_ns")
WALK_KEYS = ("path", "instance", "out_edge", "sigma_delay_ns", "sigma_slew_ns", "downstream", "rho")
TRIAL_KEYS = ("chain_stages", "setup_margin_ns", "long_ns", "setup_budget", "fits")
ROLES = (("long", "D_long"), ("chain", "D_chain"), ("short", "D_short"))


class StageReportError(ValueError):
    """A study file that lacks what the report prints."""


def ps(value_ns, digits=1):
    return "-" if value_ns is None else f"{1e3 * value_ns:.{digits}f}"


def signed_ps(value_ns, digits=2):
    return f"{1e3 * value_ns:+.{digits}f}"


def pct(value, digits=2):
    return "none" if value is None else f"{100 * value:+.{digits}f}%"


def read_study(path):
    """The stage study's file; else it fails naming the file."""
    found = read_json(path, "stage study", STUDY_KEYS, StageReportError)
    if not isinstance(found["corners"], dict) or not found["corners"]:
        raise StageReportError(f"{path}: the stage study file holds no corner")
    for corner, record in found["corners"].items():
        paths = record.get("paths") if isinstance(record, dict) else None
        if not isinstance(paths, dict) or not paths:
            raise StageReportError(f"{path}: corner {corner} holds no path")
        for name, entry in paths.items():
            reason = lacks(entry, PATH_KEYS)
            if reason is None and entry.get("walk_sigma_ns") is not None:
                reason = lacks(entry, SIGMA_KEYS)
            if reason:
                raise StageReportError(f"{path}: {corner} path {name} {reason}")
    for key, keys in (("arcs", ARC_KEYS), ("walk_sigma", WALK_KEYS)):
        rows = found[key] if isinstance(found[key], list) else [found[key]]
        for row in rows:
            reason = lacks(row, keys)
            if reason:
                raise StageReportError(f"{path}: an entry of {key} {reason}")
    reason = lacks(found["budget"], BUDGET_KEYS)
    if reason:
        raise StageReportError(f"{path}: the budget {reason}")
    reason = lacks(found["history"], HISTORY_KEYS)
    if reason:
        raise StageReportError(f"{path}: the history run {reason}")
    return found


def design_lines(study):
    d = study["design"]
    return ["| quantity | value |", "|---|---|",
            f"| maj3_4 in the matched chain, N | {d['chain_stages']} |",
            f"| launch cycle T_c | {d['cycle_ns']:g} ns |",
            f"| launch slew (c0 and req, 20-80%) | {d['launch_slew_ns']:g} ns |",
            f"| held inputs | a0..a3 and tie_hi = {d['a']}, b0..b3 and tie_lo = {d['b']} |"]


def load_lines(study):
    lines = ["| net | input pins on it | rise load (fF) | fall load (fF) |", "|---|---|---|---|"]
    for net, loads in study["loads_pf"].items():
        rise = "-" if "rise" not in loads else f"{1e3 * loads['rise']:.3f}"
        fall = "-" if "fall" not in loads else f"{1e3 * loads['fall']:.3f}"
        lines.append(f"| {net} | {', '.join(loads['pins'])} | {rise} | {fall} |")
    return lines


def path_lines(study, corner):
    paths = study["corners"][corner]["paths"]
    lines = ["| path | arcs | stage (ps) | walk (ps) | walk error | OpenSTA (ps) | OpenSTA error | walk vs OpenSTA |",
             "|---|---|---|---|---|---|---|---|"]
    for name, e in paths.items():
        lines.append(f"| {name} | {e['arcs']} | {ps(e['stage_ns'], 2)} | {ps(e['walk_ns'], 2)} | {pct(e['walk_error'])} | "
                     f"{ps(e['sta_ns'], 2)} | {pct(e['sta_error'])} | {pct(e['walk_sta'], 3)} |")
    return lines


def worst_line(study):
    rows = [(abs(e[f"{side}_error"]), corner, name, side, e[f"{side}_error"])
            for corner, record in study["corners"].items() for name, e in record["paths"].items()
            for side in ("walk", "sta")]
    _, corner, name, side, error = max(rows)
    label = "walk" if side == "walk" else "OpenSTA"
    return f"The largest error of any path is {pct(error)}, {label} on {name} at {corner}."


def margin_lines(study):
    lines = ["| corner | D_long rise / fall (ps) | D_short rise / fall (ps) | D_chain (ps) | MS (ps) | "
             "D_chain - D_short (ps) |", "|---|---|---|---|---|---|"]
    for corner, record in study["corners"].items():
        paths = record["paths"]
        groups = {}
        for edge in ("rise", "fall"):
            own = [e["stage_ns"] for n, e in paths.items() if n.startswith(f"c0_{edge}_")]
            groups[edge] = (max(own), min(own))
        chain = paths["req_rise_done"]["stage_ns"]
        long_ns = max(groups[e][0] for e in groups)
        short_ns = min(groups[e][1] for e in groups)
        lines.append(f"| {corner} | {ps(groups['rise'][0])} / {ps(groups['fall'][0])} | {ps(groups['rise'][1])} / "
                     f"{ps(groups['fall'][1])} | {ps(chain)} | {ps(chain - long_ns)} | {ps(chain - short_ns)} |")
    return lines


def budget_lines(study):
    b = study["budget"]
    lines = ["| margin side | path | table (ps) | ramp (ps) | time step (ps) | sum (ps) |", "|---|---|---|---|---|---|"]
    for role, label in ROLES:
        e = b["errors"][role]
        lines.append(f"| {label} | {b['paths'][role]} | {signed_ps(e['table_ns'])} | {signed_ps(e['ramp_ns'])} | "
                     f"{signed_ps(e['step_ns'])} | {signed_ps(e['total_ns'])} |")
    return lines


def budget_sentences(study):
    b = study["budget"]
    e = b["errors"]
    return [f"Setup is judged on the slower long-path edge (c0 {b['setup_edge']}). MS is {ps(b['setup_margin_ns'])} ps, "
            f"{b['setup_margin_ns'] / b['long_ns']:.1%} of D_long, and the setup budget is "
            f"({signed_ps(e['chain']['total_ns'])} - ({signed_ps(e['long']['total_ns'])})) ps / MS = "
            f"{pct(b['setup_budget'])}.",
            f"Hold is judged on the faster short-path edge (c0 {b['hold_edge']}). With T_c = {b['cycle_ns']:g} ns, MH is "
            f"{ps(b['hold_margin_ns'])} ps and the hold budget is ({signed_ps(e['short']['total_ns'])} - "
            f"({signed_ps(e['chain']['total_ns'])})) ps / MH = {pct(b['hold_budget'])}."]


def arc_lines(study):
    lines = ["| path | instance | arc | edge | slew in (ps) | load (fF) | library (ps) | direct (ps) | in stage (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for a in study["arcs"]:
        arc = f"{a['cell']} {a['related_pin']}->{a['pin']}" + (f" when {a['when']}" if a["when"] else "")
        lines.append(f"| {a['path']} | {a['instance']} | {arc} | {a['out_edge']} | {ps(a['slew_in_ns'])} | "
                     f"{1e3 * a['load_pf']:.3f} | {ps(a['library_ns'], 2)} | {ps(a['direct_ns'], 2)} | "
                     f"{ps(a['stage_ns'], 2)} |")
    return lines


def sigma_lines(study, corner):
    lines = ["| path | walk sigma (ps) | with rho = 1 (ps) | root-sum-square (ps) | OpenSTA POCV (ps) | "
             "RSS vs OpenSTA |", "|---|---|---|---|---|---|"]
    for name, e in study["corners"][corner]["paths"].items():
        if e.get("walk_sigma_ns") is None:
            continue
        lines.append(f"| {name} | {ps(e['walk_sigma_ns'], 2)} | {ps(e['walk_sigma_rho1_ns'], 2)} | "
                     f"{ps(e['walk_plain_sigma_ns'], 2)} | {ps(e['sta_sigma_ns'], 2)} | {pct(e['sigma_agreement'], 3)} |")
    return lines


def history_lines(study):
    lines = ["| path | from DC (ps) | one cycle after the opposite edge (ps) | term (ps) |", "|---|---|---|---|"]
    for name, e in study["history"]["paths"].items():
        lines.append(f"| {name} | {ps(e['dc_ns'], 2)} | {ps(e['toggled_ns'], 2)} | {signed_ps(e['term_ns'])} |")
    return lines


def history_sentences(study):
    h, b = study["history"], study["budget"]
    return [f"With each path's error taking this term as a fourth, and the margins from the same run, MS is "
            f"{ps(h['setup_margin_ns'])} ps and the setup budget {pct(h['setup_budget'])}; MH is "
            f"{ps(h['hold_margin_ns'])} ps at T_c = {b['cycle_ns']:g} ns and the hold budget {pct(h['hold_budget'])}. "
            "These figures are printed and not gated."]


def rho_lines(study):
    lines = ["| path | instance | edge | delay sigma (ps) | transition sigma (ps) | G (ps/ps) | rho |",
             "|---|---|---|---|---|---|---|"]
    for r in study["walk_sigma"]:
        if r["path"] not in ("req_rise_done", study["budget"]["paths"]["long"]):
            continue
        lines.append(f"| {r['path']} | {r['instance']} | {r['out_edge']} | {ps(r['sigma_delay_ns'], 2)} | "
                     f"{ps(r['sigma_slew_ns'], 2)} | {r['downstream']:.3f} | "
                     f"{'-' if r['rho'] is None else format(r['rho'], '.3f')} |")
    return lines


def sizing_lines(sizing):
    lines = ["| N | MS (ps) | MS / D_long | setup budget | fits |", "|---|---|---|---|---|"]
    for t in sizing["trials"]:
        lines.append(f"| {t['chain_stages']} | {ps(t['setup_margin_ns'])} | {t['setup_margin_ns'] / t['long_ns']:.1%} | "
                     f"{pct(t['setup_budget'])} | {'yes' if t['fits'] else 'no'} |")
    return lines


def write(study_path, out, sizing_path=None):
    study = read_study(study_path)
    sizing = None
    if sizing_path is not None:
        sizing = read_json(sizing_path, "stage sizing", ("chain_stages", "cycle_ns", "hold_budget", "trials", "run"),
                           StageReportError)
        trials = sizing["trials"] if isinstance(sizing["trials"], list) else [sizing["trials"]]
        for trial in trials:
            reason = lacks(trial, TRIAL_KEYS)
            if reason:
                raise StageReportError(f"{sizing_path}: a trial {reason}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(render(study, sizing))


def main(args):
    write(args.study, args.out, args.sizing)
    print(f"report stage: wrote {args.out}")
    return 0


def render(study, sizing=None):
    corners = list(study["corners"])
    tt = corners[0]
    lines = [
        "# Bundled-data stage: timed paths against the transistor-level stage",
        "",
        "Generated by `kerrow study stage` (kerrow/studies/stage_run.py, kerrow/report/stage.py); do not edit.",
        f"Run: {study['run']}. The study took {study['wall_s']:.0f} s wall and {study['cpu_s']:.0f} CPU s of ngspice "
        "workers.",
        "",
        f"The stage follows the SRBDHF form of Figure 4 of {PAPER}. A 4-bit ripple-carry adder is launched",
        "from c0. Bit i has t_i = xnor2_1(a_i, b_i), s_i = xnor2_1(t_i, c_i) and c_i+1 = maj3_4(a_i, b_i, c_i), with",
        "the carry on maj3_4's C. The matched chain is N maj3_4 in the carry's own state between two inv_1,",
        "launched from the request. Every chain node also drives one xnor2_1 B input, as every carry node does.",
        "Each sum, the carry out and the chain's output drive one inv_1 input, the stand-in for a register's D",
        "pin, timed as an ideal capture with zero setup and hold. designs/stage.toml holds the design, and",
        "designs/stage.v and designs/stage.sp are generated from it.",
        "",
        *design_lines(study),
        "",
        "The load of each timed net is the sum of the Liberty pin capacitances on it at tt, rise_capacitance",
        "for a rising net and fall_capacitance for a falling one, as OpenSTA sums them. A dash marks an edge no",
        "timed path carries on that net.",
        "",
        *load_lines(study),
        "",
        "With every a_i high and every b_i low the carry ripples through all four bits. The request rises, and",
        "c0 is launched both ways. D_long is the latest captured output of one c0 edge, D_short the earliest,",
        "and D_chain the request's path to the chain's output. MS = D_chain - D_long (Eq. 18 with unit growth",
        "factors and zero setup time) on the slower D_long edge, and MH = D_short + T_c - D_chain (Eq. 20, zero",
        "hold time) on the faster D_short edge.",
        "",
        "## Timed paths",
        "",
        "Each path's mean comes three ways. The walk sums each arc's cell_rise or cell_fall from the written",
        "library at the arc's own point, with the input slew handed on from the previous arc and the load the sum",
        "of the pin capacitances on the net. OpenSTA times the same Verilog with the same library, case analysis",
        "and launch slew (sta/stage.tcl). The transistor-level stage is one ngspice run a corner with the",
        "corner's own model section. It holds the chain once and the logic twice, so that both c0 edges start",
        "from the DC state, as the library is characterised: c0 falls in one copy and rises in the other as the",
        "request rises. Delays run between 50% crossings. C5 requires every path within 10% of the stage, from",
        "the walk and from OpenSTA, at every corner.",
        "",
        "OpenSTA 3.1 sets an output pin's slew to the greatest over every timing group of the arc, including",
        "the groups whose `when` the case analysis makes false, while the walk hands on the held state's own",
        "slew. A second walk takes the slews as OpenSTA does, and it must agree with OpenSTA within 0.5% a path",
        "(the last column).",
        "",
        worst_line(study),
        "",
    ]
    for corner in corners:
        lines += [f"### {corner}", "", *path_lines(study, corner), ""]
    lines += [
        "## Margins",
        "",
        "Margins from the transistor-level stage at each corner. T_c is sized at the LVF corner, where the error",
        "budget below gives MH. D_chain - D_short is the least launch cycle with a positive hold margin at each",
        "corner.",
        "",
        *margin_lines(study),
        "",
        "## Error budget",
        "",
        f"Each timed path's library delay is set against the transistor-level stage at {tt} in three signed",
        "terms. The table term is the library at each arc's operating point less a direct single-cell run at the",
        "same slew and load. The ramp term is that run, behind a straight ramp into a lumped load, less the same",
        "arc's delay in the stage, behind its real driver into real pins. The time-step term is the stage at the",
        "product's step less the stage at a quarter of it, with reltol a tenth of the product's. Each margin's",
        "budget is its two paths' difference as a share of the margin, at most 5%.",
        "",
        *budget_lines(study),
        "",
        *budget_sentences(study),
        "",
        "Arcs of the three paths:",
        "",
        *arc_lines(study),
        "",
        "## Operating history",
        "",
        "Liberty is characterised from the DC state, and both sides of each margin above are timed from it.",
        "In a running pipeline each launch follows the opposite edge of the previous handshake. A second run",
        f"at {tt} holds one copy of the logic, and c0 and the request each make three edges one T_c apart, so",
        "each path is timed one cycle after its start's opposite edge: c0's rising paths on its second edge,",
        "c0's falling paths and the chain on the third. The term is the stage from DC less the stage after",
        "the toggle, the library's error against the toggled stage beyond the budget's three terms.",
        "",
        *history_lines(study),
        "",
        *history_sentences(study),
        "",
        f"## Path sigma at {tt}",
        "",
        "OpenSTA's POCV sums the arcs' ocv_sigma_cell_rise or ocv_sigma_cell_fall as a root-sum-square. The walk",
        "prints that sum and adds the slew variation each arc hands on, linearised. G is the rest of the path's",
        "delay per unit of the arc's output slew, and rho the correlation between the arc's delay and its output",
        "transition over the same Monte Carlo samples, from the sigma step's regression slopes. The walk with",
        "rho = 1 needs the Liberty tables alone. The root-sum-square must agree with OpenSTA within 1% a path.",
        "",
        *sigma_lines(study, tt),
        "",
        "Arcs of the chain and of the long path:",
        "",
        *rho_lines(study),
        "",
    ]
    if sizing is not None:
        lines += [
            "## Sizing",
            "",
            f"Run: {sizing['run']}. `kerrow study stage --size` tries N from 1 upward at {tt}. N is the smallest",
            "chain with MS at least 25% of D_long and a setup budget of at most 5%. T_c is then the smallest",
            f"launch cycle, in steps of 10 ps, with a hold budget of at most 5%: here N = {sizing['chain_stages']} and",
            f"T_c = {sizing['cycle_ns']:g} ns, with a hold budget of {pct(sizing['hold_budget'])}.",
            "",
            *sizing_lines(sizing),
            "",
        ]
    if study["missed"]:
        lines += ["## Missed", "", *[f"- {line}" for line in study["missed"]], ""]
    return "\n".join(lines)
