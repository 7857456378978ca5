import json
import os
from pathlib import Path

from kerrow import corners, jobs, kit
from kerrow import runs as runinfo
from kerrow.characterise import delay
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader
from kerrow.report import stage as stage_report
from kerrow.studies import sizing, stage, stage_design, stage_sim, sta_report

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
LVF_CORNER = "tt_025C_1v80"
# C5: each timed path's mean from the walk and from OpenSTA against the transistor-level stage
PATH_SHARE = 0.10
# the walk and OpenSTA compute the same sums: means within this share, plain sigmas within the next
MEAN_AGREEMENT = 0.005
SIGMA_AGREEMENT = 0.01


class StageError(RuntimeError):
    """A stage study that cannot run: a design file out of date, a library or run missing."""


class Cells:
    """The three cells' views, subcircuits and each corner's measurement settings."""

    def __init__(self, discovery_dir):
        self.views = {c: load_view(kit.full_name(c), discovery_dir) for c in stage_design.CELLS}
        self.subckts = {c: read_subckt(v["file"], v["cell"]).text for c, v in self.views.items()}
        self.headers = {}
        for name in CORNERS:
            header = libheader.read_header(corners.header_liberty(corners.corner(name)))
            self.headers[name] = header_thresholds(header)

    def thresholds(self, corner_name):
        return delay.Thresholds.from_header(self.headers[corner_name])


# design files

def design_texts(netlist, views, design_path):
    note = stage_design.design_note(design_path, netlist.chain_stages)
    return {"stage.v": stage_design.verilog(netlist, note), "stage.sp": stage_design.spice(netlist, views, note)}


def write_design(netlist, views, design_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in design_texts(netlist, views, design_path).items():
        (folder / name).write_text(text)
    return folder / "stage.v", folder / "stage.sp"


def check_design_files(netlist, views, design_path):
    """The committed stage.v and stage.sp beside the design are what the generator writes from it."""
    folder = Path(design_path).parent
    for name, text in design_texts(netlist, views, design_path).items():
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            raise StageError(f"{path} is missing or differs from what {Path(design_path).name} gives; "
                             f"run `{stage_design.GENERATOR}`")
    return folder / "stage.v", folder / "stage.sp"


# the library side

def full_correlation(arc, slew_ns, load_pf):
    """rho = 1 for every arc: the path sigma from the Liberty tables alone, an upper bound where the
    delay and the output slew of a cell vary together."""
    return 1.0


def library_path(lib_dir, corner_name):
    return Path(lib_dir) / f"kerrow__{corner_name}.lib"


def model_side(design, netlist, paths, lib_dir, corner_name, verilog_path, log_dir):
    """The walk of every path and OpenSTA's report on one corner's written library; sigma at the LVF
    corner only."""
    lib = library_path(lib_dir, corner_name)
    library = stage.read_library(lib)
    lvf = corner_name == LVF_CORNER
    rho = stage.correlations(Path(lib_dir) / f"sigma.{corner_name}.json", library) if lvf else None
    walks = {p.name: stage.walk(p, netlist, library, design.launch_slew_ns, sigma=lvf, rho=rho) for p in paths}
    merged = {p.name: stage.walk(p, netlist, library, design.launch_slew_ns, sigma=lvf, merged_slews=True)
              for p in paths}
    if lvf:
        bound = {p.name: stage.walk(p, netlist, library, design.launch_slew_ns, rho=full_correlation)
                 for p in paths}
        walks = {name: (w, bound[name].sigma_ns) for name, w in walks.items()}
    else:
        walks = {name: (w, None) for name, w in walks.items()}
    Path(log_dir).mkdir(parents=True, exist_ok=True)
    found = sta_report.run_sta(lib, verilog_path, design, paths, Path(log_dir) / f"sta.{corner_name}.log")
    return walks, merged, found


# the transistor-level side

def stage_job(cells, design, netlist, netlist_path, paths, corner_name, walks, fine=False,
              sequence=stage_sim.LAUNCH):
    corner = corners.corner(corner_name)
    slowest = max(w.mean_ns for w in walks.values())
    fastest = min([design.launch_slew_ns] + [a.slew_out_ns for w in walks.values() for a in w.arcs])
    nodes = stage_sim.path_nodes(netlist, paths, sequence)
    text = stage_sim.stage_deck_text(design, netlist, netlist_path, cells.subckts, corner,
                                     cells.thresholds(corner_name), nodes, slowest, fastest, fine, sequence)
    return stage_sim.stage_job_of(job_name(netlist, corner_name, fine, sequence), text, corner.vdd, nodes)


def job_name(netlist, corner_name, fine=False, sequence=stage_sim.LAUNCH):
    name = f"stage/N{netlist.chain_stages}/{corner_name}"
    if sequence is not stage_sim.LAUNCH:
        name += f"/{sequence.name}"
    return name + ("/quarter" if fine else "")


def point_jobs(cells, paths, walks, corner_name, prefix):
    """One direct single-cell run for every timed arc at its walk point; {(path, k): job name}."""
    job_list, names, seen = [], {}, {}
    for p in paths:
        for k, (arc, timing) in enumerate(zip(p.arcs, walks[p.name].arcs)):
            key = (arc.cell, arc.related_pin, arc.pin, arc.timing_sense, arc.when, timing.slew_in_ns, timing.load_pf)
            if key not in seen:
                seen[key] = f"{prefix}/point{len(seen)}/{arc.instance}"
                job_list.append(stage_sim.point_job(seen[key], arc, timing.slew_in_ns, timing.load_pf, cells.views,
                                                    cells.subckts, corner_name, cells.headers[corner_name]))
            names[(p.name, k)] = seen[key]
    return job_list, names


def run_jobs(job_list, workers, run_root):
    results, failures = jobs.run(job_list, workers=workers, run_root=str(Path(run_root).resolve()))
    if failures:
        raise StageError("; ".join(f"{name}: {reason}" for name, reason in sorted(failures.items())))
    return results


# comparisons

def share(value, reference):
    return (value - reference) / reference


def corner_record(corner_name, paths, walks, merged, found, stage_ns):
    """Per path: the stage's delay, the walk's and OpenSTA's, and their errors; the walk with OpenSTA's
    slews against OpenSTA."""
    record = {}
    for p in paths:
        (w, sigma_bound_ns), m, s = walks[p.name], merged[p.name], found[p.name]
        entry = {"stage_ns": stage_ns[p.name], "walk_ns": w.mean_ns, "sta_ns": s["mean_ns"], "merged_ns": m.mean_ns,
                 "walk_error": share(w.mean_ns, stage_ns[p.name]), "sta_error": share(s["mean_ns"], stage_ns[p.name]),
                 "walk_sta": share(m.mean_ns, s["mean_ns"]), "arcs": len(p.arcs)}
        if corner_name == LVF_CORNER:
            entry.update(walk_sigma_ns=w.sigma_ns, walk_plain_sigma_ns=w.plain_sigma_ns, sta_sigma_ns=s["sigma_ns"],
                         walk_sigma_rho1_ns=sigma_bound_ns,
                         merged_plain_sigma_ns=m.plain_sigma_ns, sigma_agreement=share(m.plain_sigma_ns, s["sigma_ns"]))
        record[p.name] = entry
    return record


def gate_failures(corner_name, record):
    """C5 per path and the second computation's agreement, each a line naming what missed."""
    missed = []
    for name, e in record.items():
        for side in ("walk", "sta"):
            if abs(e[f"{side}_error"]) > PATH_SHARE:
                missed.append(f"C5 {corner_name} {name}: {side} {e[f'{side}_ns'] * 1e3:.2f} ps against the stage's "
                              f"{e['stage_ns'] * 1e3:.2f} ps ({e[f'{side}_error']:+.2%})")
        if abs(e["walk_sta"]) > MEAN_AGREEMENT:
            missed.append(f"{corner_name} {name}: the walk's mean with OpenSTA's slews misses OpenSTA's by "
                          f"{e['walk_sta']:+.3%}")
        if "sigma_agreement" in e and abs(e["sigma_agreement"]) > SIGMA_AGREEMENT:
            missed.append(f"{corner_name} {name}: the walk's root-sum-square with OpenSTA's slews misses OpenSTA's "
                          f"sigma by {e['sigma_agreement']:+.3%}")
    return missed


def budget(design, paths, walks, stage_ns, stage_arcs_ns, fine_ns, direct_ns, cycle_ns=None):
    """The error budget at the LVF corner: each timed path's signed terms, the margins and both
    budgets. Setup takes the slower long-path edge, hold the faster short-path edge, both picked on
    the walk."""
    by_name = {p.name: p for p in paths}
    groups = stage.path_groups({n: w.mean_ns for n, w in walks.items()}, paths)
    setup_edge = stage.setup_edge(groups.long_ns)
    hold_edge = stage.hold_edge(groups.short_ns)
    chosen = {"long": groups.long_path[setup_edge], "short": groups.short_path[hold_edge], "chain": stage.CHAIN_PATH}
    errors = {}
    for role, name in chosen.items():
        count = len(by_name[name].arcs)
        errors[role] = sizing.path_error([a.delay_ns for a in walks[name].arcs],
                                         [direct_ns[(name, k)] for k in range(count)],
                                         [stage_arcs_ns[(name, k)] for k in range(count)],
                                         stage_ns[name], fine_ns[name])
    setup_ns = stage.setup_margin_ns(stage_ns[chosen["chain"]], stage_ns[chosen["long"]])
    found = {"setup_edge": setup_edge, "hold_edge": hold_edge, "paths": chosen,
             "errors": {role: dict(vars(e), total_ns=e.total_ns) for role, e in errors.items()},
             "setup_margin_ns": setup_ns, "long_ns": stage_ns[chosen["long"]],
             "setup_budget": sizing.setup_budget(errors["chain"], errors["long"], setup_ns) if setup_ns > 0 else None}
    if cycle_ns is not None:
        hold_ns = stage.hold_margin_ns(stage_ns[chosen["short"]], cycle_ns, stage_ns[chosen["chain"]])
        found.update(cycle_ns=cycle_ns, hold_margin_ns=hold_ns,
                     hold_budget=sizing.hold_budget(errors["short"], errors["chain"], hold_ns) if hold_ns > 0 else None)
    found["_errors"] = errors
    return found


def budget_failures(found):
    missed = []
    if found["setup_margin_ns"] < sizing.SETUP_SHARE * found["long_ns"]:
        missed.append(f"MS {found['setup_margin_ns'] * 1e3:.1f} ps is under {sizing.SETUP_SHARE:.0%} of D_long "
                      f"({found['long_ns'] * 1e3:.1f} ps)")
    for kind in ("setup", "hold"):
        if found[f"{kind}_budget"] is None:
            missed.append(f"the {kind} margin is not positive ({found[f'{kind}_margin_ns'] * 1e3:.1f} ps)")
        elif not sizing.within(found[f"{kind}_budget"]):
            missed.append(f"the {kind} budget is {found[f'{kind}_budget']:+.2%} of its margin, past "
                          f"{sizing.BUDGET_SHARE:.0%}")
    return missed


# one measurement of a design

def measure(cells, design, netlist, verilog_path, netlist_path, lib_dir, log_dir, workers, run_root,
            corner_names=CORNERS, cycle_ns=None, history=False):
    """Walk, OpenSTA, the stage at each corner, and at the LVF corner the quarter-step stage, the
    direct runs of every timed arc and, with history, the stage with every edge one cycle after the
    opposite one."""
    paths = stage_design.timed_paths(netlist, cells.views, design)
    sides = {c: model_side(design, netlist, paths, lib_dir, c, verilog_path, log_dir) for c in corner_names}
    means = {c: {name: w for name, (w, _) in sides[c][0].items()} for c in corner_names}
    tt = means[LVF_CORNER]
    job_list = [stage_job(cells, design, netlist, netlist_path, paths, c, means[c]) for c in corner_names]
    job_list.append(stage_job(cells, design, netlist, netlist_path, paths, LVF_CORNER, tt, fine=True))
    if history:
        job_list.append(stage_job(cells, design, netlist, netlist_path, paths, LVF_CORNER, tt,
                                  sequence=stage_sim.HISTORY))
    points, point_names = point_jobs(cells, paths, tt, LVF_CORNER, f"stage/N{netlist.chain_stages}")
    results = run_jobs(job_list + points, workers, run_root)

    record = {"corners": {}, "cpu_s": sum(r.get("cpu_s", 0.0) for r in results.values())}
    timed = {}
    for c in corner_names:
        job = job_name(netlist, c)
        stage_ns, arcs_ns = stage_sim.stage_delays(results[job]["crossings"], netlist, paths, job)
        timed[c] = (stage_ns, arcs_ns)
        walks, merged, found = sides[c]
        record["corners"][c] = {"paths": corner_record(c, paths, walks, merged, found, stage_ns),
                                "stage_cpu_s": results[job]["cpu_s"], "stage_steps": results[job]["steps"]}
    fine_job = job_name(netlist, LVF_CORNER, fine=True)
    fine_ns, _ = stage_sim.stage_delays(results[fine_job]["crossings"], netlist, paths, fine_job)
    direct_ns = {}
    for (name, k), job in point_names.items():
        edge = next(p for p in paths if p.name == name).arcs[k].out_edge
        direct_ns[(name, k)] = results[job]["points"][0][f"cell_{edge}"]
    stage_ns, arcs_ns = timed[LVF_CORNER]
    found = budget(design, paths, tt, stage_ns, arcs_ns, fine_ns, direct_ns, cycle_ns)
    record["budget"] = {k: v for k, v in found.items() if not k.startswith("_")}
    record["arcs"] = arc_rows(paths, tt, direct_ns, arcs_ns, set(found["paths"].values()))
    record["fine_ns"] = fine_ns
    record["walk_sigma"] = sigma_rows(paths, tt)
    record["loads_pf"] = net_loads(netlist, paths, tt)
    if history:
        job = job_name(netlist, LVF_CORNER, sequence=stage_sim.HISTORY)
        history_ns, _ = stage_sim.stage_delays(results[job]["crossings"], netlist, paths, job, stage_sim.HISTORY)
        record["history"] = history_record(found, stage_ns, history_ns, cycle_ns)
    return record


def history_record(found, stage_ns, history_ns, cycle_ns):
    """Each path after one toggle at the cycle against from DC, and the two budgets with that term
    added to each path's error (stage from DC less stage after the toggle); printed, not gated."""
    paths, errors = found["paths"], found["_errors"]
    term = {name: stage_ns[name] - history_ns[name] for name in stage_ns}
    total = {role: errors[role].total_ns + term[name] for role, name in paths.items()}
    setup_ns = history_ns[paths["chain"]] - history_ns[paths["long"]]
    hold_ns = history_ns[paths["short"]] + cycle_ns - history_ns[paths["chain"]] if cycle_ns is not None else None
    return {"paths": {name: {"dc_ns": stage_ns[name], "toggled_ns": history_ns[name], "term_ns": term[name]}
                      for name in stage_ns},
            "totals_ns": total, "setup_margin_ns": setup_ns, "hold_margin_ns": hold_ns,
            "setup_budget": (total["chain"] - total["long"]) / setup_ns if setup_ns > 0 else None,
            "hold_budget": (total["short"] - total["chain"]) / hold_ns if hold_ns and hold_ns > 0 else None}


def arc_rows(paths, walks, direct_ns, arcs_ns, names):
    """Each arc of the budget's paths: library, direct run and in-stage delay."""
    rows = []
    for p in paths:
        if p.name not in names:
            continue
        for k, (arc, timing) in enumerate(zip(p.arcs, walks[p.name].arcs)):
            rows.append({"path": p.name, "instance": arc.instance, "cell": arc.cell, "related_pin": arc.related_pin,
                         "pin": arc.pin, "when": arc.when, "out_edge": arc.out_edge, "slew_in_ns": timing.slew_in_ns,
                         "load_pf": timing.load_pf, "library_ns": timing.delay_ns, "direct_ns": direct_ns[(p.name, k)],
                         "stage_ns": arcs_ns[(p.name, k)]})
    return rows


def net_loads(netlist, paths, walks):
    """{net: {edge: load_pf, pins}} of every timed net that an arc drives, from the walk at the LVF
    corner; pins names the input pins on the net."""
    found = {}
    for p in paths:
        for arc, timing in zip(p.arcs, walks[p.name].arcs):
            entry = found.setdefault(arc.out_net, {"pins": [f"{i}/{pin} ({cell})" for i, cell, pin in
                                                            netlist.loads(arc.out_net)]})
            entry[arc.out_edge] = timing.load_pf
    return found


def sigma_rows(paths, walks):
    rows = []
    for p in paths:
        for arc, timing in zip(p.arcs, walks[p.name].arcs):
            rows.append({"path": p.name, "instance": arc.instance, "out_edge": arc.out_edge,
                         "sigma_delay_ns": timing.sigma_delay_ns, "sigma_slew_ns": timing.sigma_slew_ns,
                         "downstream": timing.downstream, "rho": timing.rho})
    return rows


# sizing

def size(cells, design_path, lib_dir, out_dir, workers, run_root):
    """The smallest chain and then the smallest launch cycle that meet the budget, at the LVF corner."""
    design = stage_design.read_design(design_path)
    trials = {}

    def trial(n):
        netlist = stage_design.stage_netlist(n)
        verilog_path, netlist_path = write_design(netlist, cells.views, design_path, Path(out_dir) / f"size/N{n}")
        trial_design = stage_design.Design(n, design.cycle_ns, design.launch_slew_ns, design.a, design.b)
        trials[n] = measure(cells, trial_design, netlist, verilog_path, netlist_path, lib_dir,
                            Path(out_dir) / f"size/N{n}", workers, run_root, corner_names=(LVF_CORNER,))
        b = trials[n]["budget"]
        budget_text = "none" if b["setup_budget"] is None else f"{b['setup_budget']:+.2%}"
        print(f"  N = {n}: MS {b['setup_margin_ns'] * 1e3:.1f} ps ({b['setup_margin_ns'] / b['long_ns']:.1%} of "
              f"D_long), setup budget {budget_text}")
        return b["setup_margin_ns"], b["long_ns"], b["setup_budget"]

    chain_stages, records = sizing.smallest_chain(trial)
    b = trials[chain_stages]["budget"]
    paths = b["paths"]
    stage_ns = {name: trials[chain_stages]["corners"][LVF_CORNER]["paths"][name]["stage_ns"] for name in paths.values()}
    errors = {role: sizing.PathError(e["table_ns"], e["ramp_ns"], e["step_ns"]) for role, e in b["errors"].items()}
    cycle_ns, hold = sizing.smallest_cycle(stage_ns[paths["short"]], stage_ns[paths["chain"]], errors["short"],
                                          errors["chain"])
    return {"chain_stages": chain_stages, "cycle_ns": cycle_ns, "hold_budget": hold, "trials": records}


# the command

def main(args):
    """kerrow study stage: the stage's paths from the written libraries, by the walk and by OpenSTA,
    against the transistor-level stage at every corner (C5), and the error budget at the committed N
    and T_c; --size searches N and T_c, --write-design writes stage.v and stage.sp."""
    cells = Cells(args.discovery)
    design = stage_design.read_design(args.design)
    netlist = stage_design.stage_netlist(design.chain_stages)
    if args.write_design:
        for path in write_design(netlist, cells.views, args.design, Path(args.design).parent):
            print(f"study stage: wrote {path}")
        return 0
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    start = os.times()
    run = runinfo.this_run(args.command or "kerrow study stage")
    if args.size:
        found = size(cells, args.design, args.lib_dir, out, args.jobs, args.run_root)
        found.update(generator=f"`kerrow study stage --size` (kerrow/studies/stage_run.py); do not edit", run=run.sentence())
        sizing_path = Path(args.design).with_name("stage_sizing.json")
        sizing_path.write_text(json.dumps(found, indent=1) + "\n")
        print(f"study stage --size: N = {found['chain_stages']}, T_c = {found['cycle_ns']:g} ns "
              f"(hold budget {found['hold_budget']:+.2%}); wrote {sizing_path}")
        return 0

    verilog_path, netlist_path = check_design_files(netlist, cells.views, args.design)
    record = measure(cells, design, netlist, verilog_path, netlist_path, args.lib_dir, out / "stage", args.jobs,
                     args.run_root, cycle_ns=design.cycle_ns, history=True)
    spent = os.times()
    missed = [line for c, r in record["corners"].items() for line in gate_failures(c, r["paths"])]
    missed += budget_failures(record["budget"])
    record.update(run=run.sentence(), design={"chain_stages": design.chain_stages, "cycle_ns": design.cycle_ns,
                                              "launch_slew_ns": design.launch_slew_ns, "a": design.a, "b": design.b},
                  wall_s=spent.elapsed - start.elapsed, missed=missed)
    study_path = out / "stage.json"
    study_path.write_text(json.dumps(record, indent=1, default=str) + "\n")
    stage_report.write(study_path, args.out, args.sizing)
    b = record["budget"]
    print(f"study stage: N = {design.chain_stages}, T_c = {design.cycle_ns:g} ns; MS {b['setup_margin_ns'] * 1e3:.1f} ps, "
          f"setup budget {b['setup_budget']:+.2%}; MH {b['hold_margin_ns'] * 1e3:.1f} ps, hold budget "
          f"{b['hold_budget']:+.2%}; {record['wall_s']:.0f} s wall; wrote {args.out}")
    for line in missed:
        print(f"  missed: {line}")
    return 1 if missed else 0
