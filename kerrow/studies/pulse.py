import json
import os
from pathlib import Path

import numpy as np

from kerrow import corners, jobs, kit, ngspice
from kerrow import runs as runinfo
from kerrow.characterise import delay
from kerrow.characterise.cell import cpu_s
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.discovery.proof import CELLS
from kerrow.liberty import header as libheader
from kerrow.liberty import reader
from kerrow.report import pulse as pulse_report
from kerrow.studies import reference
from kerrow.studies.delay_line import (CHECK_NS, CHECK_STAGES, DEATH_STAGE, EDGES, STAGES, PulseError, difference_ns,
                                       eq2_stages, narrowing_polarity, other_polarity, predicted_death, predicted_widths,
                                       width_for_death)

DECKS = Path(__file__).resolve().parent.parent / "decks"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PICK_CORNER = "tt_025C_1v80"
# Eq. 2 and the paper's pulse width are taken at 50% of the supply
HALF = 0.5
LEAD_IN_NS = 0.1
# the step ceiling is the faster edge's slew over this count (see chain.sp for its error)
STEPS_PER_EDGE = 4
# a node is back at rest when the run ends within this share of the swing from its resting rail
REST_SHARE = 0.05
RUNNER = "kerrow.studies.pulse:chain_job"
CHECK_RUNNER = "kerrow.studies.pulse:check_job"


# the operating point

def library_path(lib_dir, corner_name):
    return Path(lib_dir) / f"kerrow__{corner_name}.lib"


def chain_arc(path, cell, related_pin, pin, when):
    """The arc's cell_rise, cell_fall, rise_transition and fall_transition tables for one state, and
    the related pin's capacitances, from a written library."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"{path}: no such library")
    try:
        tables = reader.read_tables(path, cell)
        capacitances = reader.pin_capacitances(path, cell)
    except (reader.LibertyReadError, UnicodeDecodeError) as error:
        raise PulseError(f"{path}: {error}") from None
    key = (pin, related_pin, "positive_unate", when or None)
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if key + (kind,) not in tables:
            raise PulseError(f"{path}: {cell} has no {kind} of {related_pin}->{pin} when {when or '(none)'}")
        found[kind] = tables[key + (kind,)]
    if related_pin not in capacitances:
        raise PulseError(f"{path}: {cell} pin {related_pin} has no capacitance")
    return found, capacitances[related_pin]


def operating_point(tables, capacitance, what):
    """Each edge at the chain's own point: the load is the next stage's pin capacitance for that edge
    and the slew the one the stage hands on, settled by fixed-point iteration on the tables."""
    found = {}
    for edge in EDGES:
        load_pf = capacitance[f"{edge}_capacitance"]
        transition = tables[f"{edge}_transition"]
        try:
            slew_ns, _, passes = reference.settle(lambda s: (transition.lookup(s, load_pf), None),
                                                  reference.FIRST_SLEW_NS, f"{what} {edge}")
        except reference.ReferenceError as error:
            raise PulseError(str(error)) from None
        found[edge] = {"slew_ns": slew_ns, "load_pf": load_pf, "passes": passes,
                       "delay_ns": tables[f"cell_{edge}"].lookup(slew_ns, load_pf)}
    return found


def candidates(views):
    """(cell, arc, state) of every non-inverting arc state: the configurations a chain can take."""
    return [(c, arc, state) for c, view in views.items() for arc in view["arcs"]
            if arc["timing_sense"] == "positive_unate" for state in arc["states"]]


def largest_difference(measured):
    """The entry of greatest difference_ns; of equal ones, the first."""
    if not measured:
        raise PulseError("no candidate for the chain")
    return max(measured, key=lambda m: m["difference_ns"])


# the chain

def edges_of(polarity):
    """The pulse's (leading, trailing) edge."""
    return ("rise", "fall") if polarity == "high" else ("fall", "rise")


def input_pwl(polarity, width_ns, lead_ramp_ns, trail_ramp_ns, vdd):
    """The input pulse: straight ramps whose midpoints, the 50% crossings, lie width_ns apart."""
    if width_ns < (lead_ramp_ns + trail_ramp_ns) / 2:
        raise PulseError(f"a {width_ns:.4g} ns pulse is shorter than its ramps")
    rest, peak = (0.0, vdd) if polarity == "high" else (vdd, 0.0)
    t0 = LEAD_IN_NS
    trail_start = t0 + lead_ramp_ns / 2 + width_ns - trail_ramp_ns / 2
    corners_ns = [(0, rest), (t0, rest), (t0 + lead_ramp_ns, peak), (trail_start, peak),
                  (trail_start + trail_ramp_ns, rest)]
    return " ".join(f"{t:.9g}n {v:g}" for t, v in corners_ns), trail_start + trail_ramp_ns


def chain_deck_text(view, subckt_text, corner, arc, state, thresholds, point, polarity, width_ns,
                    stages=STAGES):
    """chain.sp for one polarity at one corner: each of the pulse's ramps takes its edge's operating
    slew, and the run goes on for window_ns() after the trailing ramp."""
    vdd = corner.vdd
    leading, trailing = edges_of(polarity)
    ramps = {e: thresholds.ramp_ns(point[e]["slew_ns"]) for e in EDGES}
    pwl, pulse_end_ns = input_pwl(polarity, width_ns, ramps[leading], ramps[trailing], vdd)
    tmax_ns = min(point[e]["slew_ns"] for e in EDGES) / STEPS_PER_EDGE
    fields = dict(
        title=f"{view['cell']} chain of {stages}, {arc['related_pin']}->{arc['pin']} when "
              f"{state['when'] or '(none)'}, {polarity}-going {width_ns:.6g} ns pulse at {corner.name}",
        stages=stages, cell=view["cell"], related_pin=arc["related_pin"], pin=arc["pin"],
        timing_sense=arc["timing_sense"], when=state["when"] or "(none)", polarity=polarity,
        width_ns=f"{width_ns:.6g}", lead_ramp_ns=f"{ramps[leading]:.6g}", trail_ramp_ns=f"{ramps[trailing]:.6g}",
        half_v=f"{HALF * vdd:.6g}", leading=leading, trailing=trailing,
        models="\n".join(kit.model_cards(corner.process)), temp_c=corner.temp, vdd=vdd,
        subckt=subckt_text.strip(), supplies=delay.supplies(view, vdd),
        side_inputs=delay.side_inputs(state["side"], vdd), pwl=pwl,
        instances="\n".join(instance(view, arc, k) for k in range(1, stages + 2)),
        saves=" ".join(f"v(n{k})" for k in range(stages + 1)),
        tmax_ns=f"{tmax_ns:.6g}", tstop_ns=f"{pulse_end_ns + window_ns(point, stages):.6g}")
    return (DECKS / "chain.sp").read_text().format(**fields)


def instance(view, arc, k):
    """Stage k: related pin on n(k-1), output on n(k), every other port on the net of its own name."""
    nets = {arc["related_pin"]: f"n{k - 1}", arc["pin"]: f"n{k}"}
    return f"Xs{k} " + " ".join(nets.get(port, port) for port in view["ports"]) + f" {view['cell']}"


def crossing_ns(time_s, volts, level_v, edge):
    """The first time the waveform crosses level_v going edge, interpolated; None when it does not."""
    above = volts >= level_v if edge == "rise" else volts <= level_v
    after = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(after) == 0:
        return None
    k = after[0]
    share = (level_v - volts[k]) / (volts[k + 1] - volts[k])
    return 1e9 * float(time_s[k] + share * (time_s[k + 1] - time_s[k]))


def node_pulse(time_s, volts, vdd, polarity):
    """The leading and trailing 50% crossings of one node's pulse, either None when missing, and the
    pulse's peak as a share of the swing. A node that does not start at the pulse's resting level
    raises, so its first trailing crossing can only follow the leading one."""
    level = HALF * vdd
    leading, trailing = edges_of(polarity)
    at_rest = volts[0] < level if polarity == "high" else volts[0] > level
    if not at_rest:
        raise PulseError(f"a node starts at {volts[0]:.4g} V, not at the resting level of a {polarity}-going pulse")
    peak = float(np.max(volts) if polarity == "high" else vdd - np.min(volts)) / vdd
    lead = crossing_ns(time_s, volts, level, leading)
    trail = None if lead is None else crossing_ns(time_s, volts, level, trailing)
    return {"lead_ns": lead, "trail_ns": trail, "peak_share": peak,
            "width_ns": None if trail is None else trail - lead}


def death_stage(pulses):
    """The first stage (node 1 on) whose pulse lacks either crossing, or None."""
    for k, found in enumerate(pulses[1:], start=1):
        if found["width_ns"] is None:
            return k
    return None


def back_at_rest(volts, vdd, polarity):
    last = float(volts[-1]) / vdd
    return last <= REST_SHARE if polarity == "high" else last >= 1 - REST_SHARE


def chain_job(text, params):
    """Runner: one chain run; every node's pulse and the stage where it dies."""
    began = cpu_s()
    time_s, waves = ngspice.run_deck(text, lambda session: (
        session.vector("time"), [session.vector(f"v(n{k})") for k in range(params["stages"] + 1)]))
    vdd, polarity = params["vdd"], params["polarity"]
    late = [k for k, volts in enumerate(waves) if not back_at_rest(volts, vdd, polarity)]
    if late:
        raise PulseError(f"the run ends before n{late[0]} is back at rest ({waves[late[0]][-1]:.4g} V)")
    pulses = [node_pulse(time_s, volts, vdd, polarity) for volts in waves]
    return {"pulses": pulses, "death": death_stage(pulses), "cpu_s": cpu_s() - began}


def window_ns(point, stages=STAGES):
    """How long the run goes on after the input's trailing ramp: two of the slower stage delay a stage,
    and ten slews."""
    slowest = max(point[e]["delay_ns"] for e in EDGES)
    return 2 * stages * slowest + 10 * max(point[e]["slew_ns"] for e in EDGES)


def chain_params(corner, polarity, stages=STAGES):
    return {"vdd": corner.vdd, "polarity": polarity, "stages": stages}


# the second simulation

def check_job(text, params):
    """Runner: a short chain run alone; the width at its last stage by ngspice's own meas."""
    began = cpu_s()
    vdd, polarity, last = params["vdd"], params["polarity"], params["stages"]
    leading, trailing = edges_of(polarity)
    width_s = ngspice.run_deck(text, lambda session: session.measure(
        f"meas tran width_{last} trig v(n{last}) val={HALF * vdd:.6g} {leading}=1 "
        f"targ v(n{last}) val={HALF * vdd:.6g} {trailing}=1"))
    return {"stage": last, "width_ns": width_s * 1e9, "cpu_s": cpu_s() - began}


def check_agrees(chain_width_ns, alone_width_ns):
    """The 20-stage chain's width at a stage against the short chain's: within CHECK_NS."""
    return abs(chain_width_ns - alone_width_ns) <= CHECK_NS


# the study

def pick_chain(views, lib_dir):
    """Every candidate's operating point in the PICK_CORNER library, and the chosen one: the largest
    |tpLH - tpHL|."""
    path = library_path(lib_dir, PICK_CORNER)
    measured = []
    for c, arc, state in candidates(views):
        tables, capacitance = chain_arc(path, c, arc["related_pin"], arc["pin"], state["when"])
        point = operating_point(tables, capacitance, f"{kit.short_name(c)} {arc['related_pin']}->{arc['pin']}")
        measured.append({"cell": c, "arc": arc, "state": state, "point": point,
                         "difference_ns": difference_ns(point["rise"]["delay_ns"], point["fall"]["delay_ns"])})
    return measured, largest_difference(measured)


def corner_setup(chosen, view, lib_dir, corner):
    """The chain arc's operating point in a corner's own library, the narrowing polarity and the input
    width."""
    arc, state = chosen["arc"], chosen["state"]
    tables, capacitance = chain_arc(library_path(lib_dir, corner.name), view["cell"], arc["related_pin"], arc["pin"],
                                    state["when"])
    point = operating_point(tables, capacitance, f"{kit.short_name(view['cell'])} at {corner.name}")
    tp_lh, tp_hl = point["rise"]["delay_ns"], point["fall"]["delay_ns"]
    return {"corner": corner.name, "point": point, "tp_lh_ns": tp_lh, "tp_hl_ns": tp_hl,
            "difference_ns": difference_ns(tp_lh, tp_hl), "polarity": narrowing_polarity(tp_lh, tp_hl),
            "width_ns": width_for_death(tp_lh, tp_hl)}


def study_jobs(chosen, view, subckt_text, setups, thresholds):
    """Both chains and the short chain at every corner; the longest runs first."""
    arc, state = chosen["arc"], chosen["state"]
    job_list = []
    for kind in ("widening", "narrowing", "check"):
        for setup in setups:
            corner = corners.corner(setup["corner"])
            polarity = other_polarity(setup["polarity"]) if kind == "widening" else setup["polarity"]
            stages = CHECK_STAGES if kind == "check" else STAGES
            text = chain_deck_text(view, subckt_text, corner, arc, state, thresholds[corner.name], setup["point"],
                                   polarity, setup["width_ns"], stages)
            job_list.append(jobs.Job(name=f"pulse/{corner.name}/{kind}", deck=text,
                                     runner=CHECK_RUNNER if kind == "check" else RUNNER,
                                     params=chain_params(corner, polarity, stages)))
    return job_list


def assemble(setup, results):
    """One corner's record: Eq. 2's prediction beside both chains, and the second simulation."""
    name = setup["corner"]
    tp_lh, tp_hl, width = setup["tp_lh_ns"], setup["tp_hl_ns"], setup["width_ns"]
    record = dict(setup)
    for kind in ("narrowing", "widening"):
        polarity = setup["polarity"] if kind == "narrowing" else other_polarity(setup["polarity"])
        found = results[f"pulse/{name}/{kind}"]
        record[kind] = {"polarity": polarity, "eq2_stages": eq2_stages(width, tp_lh, tp_hl),
                        "predicted_death": predicted_death(width, tp_lh, tp_hl, polarity),
                        "predicted_widths_ns": predicted_widths(width, tp_lh, tp_hl, polarity),
                        "simulated_death": found["death"], "pulses": found["pulses"]}
    check = results[f"pulse/{name}/check"]
    in_chain = record["narrowing"]["pulses"][check["stage"]]["width_ns"]
    record["check"] = {"stage": check["stage"], "chain_width_ns": in_chain, "alone_width_ns": check["width_ns"],
                       "agrees": in_chain is not None and check_agrees(in_chain, check["width_ns"])}
    return record


def main(args):
    """kerrow study pulse: Eq. 2 against a 20-stage chain of one cell at every locked corner."""
    run = runinfo.this_run(args.command or "kerrow study pulse")
    names = [kit.full_name(c) for c in CELLS]
    views = {c: load_view(c, args.discovery) for c in names}
    measured, chosen = pick_chain(views, args.lib_dir)
    view = views[chosen["cell"]]
    subckt_text = read_subckt(view["file"], view["cell"]).text
    setups, thresholds = [], {}
    for name in CORNERS:
        corner = corners.corner(name)
        header = libheader.read_header(corners.header_liberty(corner))
        thresholds[name] = delay.Thresholds.from_header(header_thresholds(header))
        setups.append(corner_setup(chosen, view, args.lib_dir, corner))
    start = os.times()
    results, failures = jobs.run(study_jobs(chosen, view, subckt_text, setups, thresholds), workers=args.jobs,
                                 run_root=str(Path(args.run_root).resolve()))
    if failures:
        for name, reason in sorted(failures.items()):
            print(f"study pulse: {name} failed: {reason}")
        return 1
    spent = os.times()
    records = [assemble(setup, results) for setup in setups]
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    study_path = out / "pulse.json"
    study_path.write_text(json.dumps(
        {"run": run.sentence(), "pick_corner": PICK_CORNER, "stages": STAGES, "death_stage": DEATH_STAGE,
         "chain": {"cell": kit.short_name(chosen["cell"]), "related_pin": chosen["arc"]["related_pin"],
                   "pin": chosen["arc"]["pin"], "when": chosen["state"]["when"] or None},
         "candidates": [{"cell": kit.short_name(m["cell"]), "related_pin": m["arc"]["related_pin"],
                         "pin": m["arc"]["pin"], "when": m["state"]["when"] or None, "point": m["point"],
                         "difference_ns": m["difference_ns"]} for m in measured],
         "corners": records, "cpu_s": sum(r.get("cpu_s", 0.0) for r in results.values()),
         "wall_s": spent.elapsed - start.elapsed}, indent=1) + "\n")
    pulse_report.write(study_path, args.out)
    print(f"study pulse: {kit.short_name(chosen['cell'])} {chosen['arc']['related_pin']}->{chosen['arc']['pin']} "
          f"when {chosen['state']['when'] or '(none)'}; {spent.elapsed - start.elapsed:.0f} s wall; wrote {args.out}")
    status = 0
    for r in records:
        n, w = r["narrowing"], r["widening"]
        print(f"  {r['corner']}: death predicted {n['predicted_death']}, simulated {n['simulated_death']}; "
              f"widening pulse {'lives' if w['simulated_death'] is None else 'dies at ' + str(w['simulated_death'])}")
        if not r["check"]["agrees"]:
            print(f"  {r['corner']}: the {STAGES}-stage chain's width at stage {r['check']['stage']} "
                  f"({r['check']['chain_width_ns']} ns) misses the short chain's ({r['check']['alone_width_ns']} ns) "
                  f"by more than {CHECK_NS * 1e3:g} ps")
            status = 1
    return status
