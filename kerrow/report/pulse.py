from pathlib import Path

from kerrow.report.supply import PAPER, lacks, read_json
from kerrow.studies import reference
from kerrow.studies.delay_line import CHECK_NS, CHECK_STAGES, EDGES

# Section 3.1: a pulse lost after the 69th of 71 OR gates at 0.7 V, SS, 125 C
PAPER_GATES = 71
PAPER_WIDTH_NS = 6.85
PAPER_LAST_LIVE = 69
# the early stages, where the width changes by about the same step each time
EARLY_STAGES = 5
RECORD_KEYS = ("corner", "point", "tp_lh_ns", "tp_hl_ns", "difference_ns", "polarity", "width_ns", "narrowing",
               "widening", "check")
RUN_KEYS = ("predicted_death", "simulated_death", "predicted_widths_ns", "pulses", "polarity", "eq2_stages")


class PulseReportError(ValueError):
    """A study file that lacks what the report prints."""


def ps(value_ns, digits=1):
    return "-" if value_ns is None else f"{1e3 * value_ns:.{digits}f}"


def stage_text(stage):
    return "none" if stage is None else str(stage)


def early_step_ns(pulses, stages=EARLY_STAGES):
    """The mean change of the simulated width a stage over the first stages (all of them in a shorter
    chain), or None if the pulse dies among them."""
    widths = [p["width_ns"] for p in pulses[:stages + 1]]
    if len(widths) < 2 or any(w is None for w in widths):
        return None
    return (widths[-1] - widths[0]) / (len(widths) - 1)


def candidate_lines(study):
    chain = study["chain"]
    lines = ["| cell | arc | when | tpLH (ps) | tpHL (ps) | rise slew / load (ps / fF) | fall slew / load (ps / fF) "
             "| abs(tpLH - tpHL) (ps) |", "|---|---|---|---|---|---|---|---|"]
    for c in sorted(study["candidates"], key=lambda c: -c["difference_ns"]):
        rise, fall = c["point"]["rise"], c["point"]["fall"]
        chosen = (c["cell"], c["related_pin"], c["when"]) == (chain["cell"], chain["related_pin"], chain["when"])
        mark = "**" if chosen else ""
        lines.append(f"| {mark}{c['cell']}{mark} | {c['related_pin']}->{c['pin']} | {c['when'] or '-'} | "
                     f"{ps(rise['delay_ns'])} | {ps(fall['delay_ns'])} | {ps(rise['slew_ns'])} / "
                     f"{1e3 * rise['load_pf']:.2f} | {ps(fall['slew_ns'])} / {1e3 * fall['load_pf']:.2f} | "
                     f"{mark}{ps(c['difference_ns'])}{mark} |")
    return lines


def point_lines(records):
    lines = ["| corner | rise slew (ps) | rise load (fF) | tpLH (ps) | fall slew (ps) | fall load (fF) | tpHL (ps) "
             "| passes (rise, fall) | abs(tpLH - tpHL) (ps) | narrowing pulse | PW (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        rise, fall = r["point"]["rise"], r["point"]["fall"]
        lines.append(f"| {r['corner']} | {ps(rise['slew_ns'])} | {1e3 * rise['load_pf']:.3f} | {ps(r['tp_lh_ns'])} | "
                     f"{ps(fall['slew_ns'])} | {1e3 * fall['load_pf']:.3f} | {ps(r['tp_hl_ns'])} | "
                     f"{rise['passes']}, {fall['passes']} | {ps(r['difference_ns'])} | {r['polarity']}-going | "
                     f"{ps(r['width_ns'])} |")
    return lines


def death_lines(records):
    lines = ["| corner | Eq. 2: PW / abs(tpLH - tpHL) | narrowing: predicted death | simulated death | "
             f"change a stage over stages 1-{EARLY_STAGES} (ps) | widening: predicted death | simulated death | "
             f"change a stage over stages 1-{EARLY_STAGES} (ps) |", "|---|---|---|---|---|---|---|---|"]
    for r in records:
        n, w = r["narrowing"], r["widening"]
        lines.append(f"| {r['corner']} | {n['eq2_stages']:.2f} | {stage_text(n['predicted_death'])} | "
                     f"{stage_text(n['simulated_death'])} | {signed_ps(early_step_ns(n['pulses']))} | "
                     f"{stage_text(w['predicted_death'])} | {stage_text(w['simulated_death'])} | "
                     f"{signed_ps(early_step_ns(w['pulses']))} |")
    return lines


def signed_ps(value_ns):
    return "-" if value_ns is None else f"{1e3 * value_ns:+.1f}"


def stage_delays_ns(pulses, k):
    """The leading and trailing edges' delays through stage k of a chain, None where either end lacks
    the crossing."""
    found = []
    for end in ("lead_ns", "trail_ns"):
        before, after = pulses[k - 1][end], pulses[k][end]
        found.append(None if before is None or after is None else after - before)
    return found


def width_lines(record):
    n, w = record["narrowing"], record["widening"]
    lines = ["| stage | narrowing: predicted (ps) | simulated (ps) | simulated - predicted (ps) | leading edge's "
             "delay (ps) | trailing edge's delay (ps) | peak (share of swing) | widening: predicted (ps) | "
             "simulated (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for k in range(len(n["pulses"])):
        pn = record["width_ns"] if k == 0 else n["predicted_widths_ns"][k - 1]
        pw = record["width_ns"] if k == 0 else w["predicted_widths_ns"][k - 1]
        sn, sw = n["pulses"][k]["width_ns"], w["pulses"][k]["width_ns"]
        lead, trail = stage_delays_ns(n["pulses"], k) if k else (None, None)
        gap = "-" if sn is None else signed_ps(sn - pn)
        lines.append(f"| {k if k else 'input'} | {ps(pn)} | {ps(sn)} | {gap} | {ps(lead)} | {ps(trail)} | "
                     f"{n['pulses'][k]['peak_share']:.3f} | {ps(pw)} | {ps(sw)} |")
    return lines


def trailing_sentence(record):
    """The trailing edge's delay at the first stage and at the last live one of the narrowing chain."""
    pulses = record["narrowing"]["pulses"]
    live = [k for k in range(1, len(pulses)) if pulses[k]["width_ns"] is not None]
    if not live:
        return "The narrowing pulse dies at the first stage."
    first, last = stage_delays_ns(pulses, 1)[1], stage_delays_ns(pulses, live[-1])[1]
    return (f"The trailing edge's delay is {ps(first)} ps through stage 1 and {ps(last)} ps through stage "
            f"{live[-1]}, the last live one.")


def check_lines(records):
    lines = ["| corner | stage | width in the 20-stage chain (ps) | width in the short chain, by meas (ps) | "
             "difference (ps) | within the bound |", "|---|---|---|---|---|---|"]
    for r in records:
        c = r["check"]
        gap = "-" if c["chain_width_ns"] is None else f"{1e3 * (c['chain_width_ns'] - c['alone_width_ns']):+.3f}"
        lines.append(f"| {r['corner']} | {c['stage']} | {ps(c['chain_width_ns'], 3)} | {ps(c['alone_width_ns'], 3)} | "
                     f"{gap} | {'yes' if c['agrees'] else 'no'} |")
    return lines


def paper_lines(study):
    low = PAPER_WIDTH_NS / (PAPER_LAST_LIVE + 1)
    high = PAPER_WIDTH_NS / PAPER_LAST_LIVE
    lines = ["| chain | supply and corner | stages | PW (ns) | abs(tpLH - tpHL) (ps) | Eq. 2's bound | "
             "pulse lost after stage |", "|---|---|---|---|---|---|---|",
             f"| the paper's, OR gates | 0.7 V, SS, 125 C | {PAPER_GATES} | {PAPER_WIDTH_NS:g} | "
             f"{1e3 * low:.1f} to {1e3 * high:.1f} (implied) | - | {PAPER_LAST_LIVE} |"]
    chain = study["chain"]
    for r in study["corners"]:
        n = r["narrowing"]
        dead = n["simulated_death"]
        lines.append(f"| {chain['cell']} {chain['related_pin']}->{chain['pin']} | {r['corner']} | {study['stages']} | "
                     f"{r['width_ns']:.3f} | {ps(r['difference_ns'])} | {n['eq2_stages']:.2f} | "
                     f"{'none' if dead is None else dead - 1} |")
    return lines


def read_study(path):
    """The chain study's file; else it fails naming the file."""
    found = read_json(path, "pulse study", ("run", "chain", "candidates", "corners", "stages"), PulseReportError)
    if not isinstance(found["corners"], list) or not found["corners"]:
        raise PulseReportError(f"{path}: the pulse study file holds no corner")
    for record in found["corners"]:
        reason = record_fault(record, found["stages"])
        if reason:
            raise PulseReportError(f"{path}: a corner {reason}")
    return found


def record_fault(record, stages):
    """What a corner's record lacks that the report prints, or None."""
    reason = lacks(record, RECORD_KEYS)
    if reason:
        return reason
    try:
        for kind in ("narrowing", "widening"):
            run = record[kind]
            for key in RUN_KEYS:
                run[key]
            if len(run["pulses"]) != stages + 1 or len(run["predicted_widths_ns"]) != stages:
                return f"{record['corner']} {kind}: {len(run['pulses'])} nodes for {stages} stages"
            for p in run["pulses"]:
                float(p["peak_share"]), p["width_ns"] is None or float(p["width_ns"])
        for edge in EDGES:
            float(record["point"][edge]["slew_ns"]), float(record["point"][edge]["load_pf"])
        float(record["check"]["alone_width_ns"]), record["check"]["agrees"]
    except (KeyError, TypeError, ValueError) as error:
        return f"of {record.get('corner', '?')} lacks or garbles {error}"
    return None


def write(study_path, out):
    text = render(read_study(study_path))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(args):
    write(args.study, args.out)
    print(f"report pulse: wrote {args.out}")
    return 0


def render(study):
    chain, records = study["chain"], study["corners"]
    name = f"{chain['cell']} {chain['related_pin']}->{chain['pin']} when {chain['when'] or '(none)'}"
    lines = [
        "# Delay-line study: Eq. 2 against a transistor-level chain",
        "",
        "Generated by `kerrow study pulse` (kerrow/studies/pulse.py, kerrow/report/pulse.py); do not edit.",
        f"Run: {study['run']}.",
        "",
        f"Section 3.1 of {PAPER} gives Eq. 2, which lets a pulse of width PW through Nb identical gates",
        "while Nb < PW / |tpLH - tpHL|. Each stage moves both edges of the pulse by its own delay, so the width",
        "changes by tpLH - tpHL a stage. The absolute value drops the sign that a chain needs: a pulse narrows",
        "only when its leading edge is the slower transition (a low-going pulse where tpHL > tpLH, a high-going",
        "one where tpLH > tpHL), and widens otherwise.",
        "",
        "The study takes tpLH and tpHL from the written library at the chain's own point and sets the input",
        f"width so that Eq. 2 puts the narrowing pulse's death at stage {study['death_stage']} of {study['stages']}. "
        f"It then runs the {study['stages']}-stage",
        "chain in ngspice with that pulse and with the other polarity. A pulse is dead at the first stage whose",
        "output lacks either 50% crossing. These figures are reported, not gated.",
        "",
        "## Chain cell",
        "",
        "The candidates are the non-inverting arcs of the eight cells, each with its side inputs tied to one",
        f"sensitising state. The chain takes the one of largest |tpLH - tpHL| at its operating point in the",
        f"{study['pick_corner']} library, here {name}. Every corner runs the same chain.",
        "",
        *candidate_lines(study),
        "",
        "## Operating point",
        "",
        "At each corner, tpLH and tpHL are the cell_rise and cell_fall of the chain's arc in that corner's own",
        "library. The load of each edge is the next stage's input pin capacitance for that edge (rise_capacitance",
        "or fall_capacitance), and the slew is the one the stage hands on: the output transition at that load,",
        "found by fixed-point iteration on the tables. The iteration stops once a pass moves the slew by at most",
        f"{100 * reference.SETTLED_SHARE:g}%, and fails after {reference.MAX_PASSES} passes. The input pulse's ramps "
        "are straight, at each edge's operating slew.",
        f"PW is {study['death_stage'] - 0.5:g} times |tpLH - tpHL|.",
        "",
        *point_lines(records),
        "",
        "## Death stage",
        "",
        "The predicted death is the first stage n at which PW - n |tpLH - tpHL| is zero or less. The change a",
        f"stage over the first {EARLY_STAGES} stages is the simulated width's mean step there, to be set beside",
        "|tpLH - tpHL|. The widening polarity must live through every stage.",
        "",
        *death_lines(records),
        "",
        "## Width per stage",
        "",
        "Widths between the 50% crossings of each stage's output. An edge's delay through a stage runs from",
        "its crossing at the stage's input to its crossing at the output, and the width changes by the trailing",
        "edge's delay less the leading edge's. The library measures each edge from a settled state, whereas in",
        "a short pulse the trailing edge follows the leading one closely. The peak is the pulse's largest",
        "excursion from its resting rail, as a share of the supply.",
        "",
    ]
    for r in records:
        lines += [f"### {r['corner']}", "", trailing_sentence(r), "", *width_lines(r), ""]
    lines += [
        "## Second simulation",
        "",
        f"A chain of {CHECK_STAGES} stages of the same cell, with the same input pulse and load, runs alone at each",
        "corner. Its last stage's width, taken by ngspice's own `meas`, is set beside the width the study",
        f"measured there in the {study['stages']}-stage chain. The study fails when they differ by more than "
        f"{1e3 * CHECK_NS:g} ps.",
        "",
        *check_lines(records),
        "",
        "## The paper's example",
        "",
        f"Section 3.1 gives a delay line of {PAPER_GATES} OR gates in which a {PAPER_WIDTH_NS:g} ns pulse is lost after",
        f"the {PAPER_LAST_LIVE}th stage at 0.7 V, SS, 125 C. By Eq. 2 that puts |tpLH - tpHL| between PW / "
        f"{PAPER_LAST_LIVE + 1} and PW / {PAPER_LAST_LIVE}.",
        "The paper does not give the gate's delays. Our chains are set beside it:",
        "",
        *paper_lines(study),
        "",
    ]
    return "\n".join(lines)
