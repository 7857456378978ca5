import json
from pathlib import Path

from kerrow import cache, corners, jobs, kit
from kerrow import runs as runinfo
from kerrow.characterise import cell as cellchar
from kerrow.characterise import grid
from kerrow.characterise import library as nominal
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.liberty import header as libheader
from kerrow.liberty import reader, writer
from kerrow.liberty.table import Table
from kerrow.variation import ci_sample, mismatch, montecarlo, sigma, sigma_proof
from kerrow.variation.sigma_grid import DEFAULT, KINDS, SigmaGrid, SigmaGridError

OCV = {name: f"ocv_sigma_{name}" for name in grid.TIMING}
EDGE_OF = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
OCV_KINDS = {kind: tuple(OCV[name] for name in names) for kind, names in KINDS.items()}
# the writer's keys for each kind's axes
AXES_KEYS = {"delay": ("sigma_index_1", "sigma_index_2"),
             "transition": ("transition_sigma_index_1", "transition_sigma_index_2")}


def nominal_cells(lib_dir, corner_name):
    """The nominal build's writer input of one corner: {cell name: cell dict}, and the file's dict."""
    path = Path(lib_dir) / f"cells.{corner_name}.json"
    if not path.exists():
        raise montecarlo.MonteCarloError(f"{path}: no nominal build of {corner_name}; run `kerrow build` first")
    try:
        stored = json.loads(path.read_text())
        cells = {c["name"]: c for c in stored["cells"]}
    except (ValueError, KeyError, TypeError) as error:
        raise montecarlo.MonteCarloError(f"{path}: garbled ({error})") from error
    return cells, stored


def chosen_cells(cells, only, corner_name):
    if not only:
        return cells
    unknown = sorted(set(map(kit.full_name, only)) - set(cells))
    if unknown:
        raise montecarlo.MonteCarloError(f"not in the nominal build of {corner_name}: {', '.join(unknown)}")
    return {name: cells[name] for name in map(kit.full_name, only)}


def plan_path(lib_dir, corner_name):
    return Path(lib_dir) / f"montecarlo.{corner_name}.json"


# arcs, their groups and their sigma axes

def arc_groups(cell, key):
    """The written groups of one arc (related_pin, pin, timing_sense), each with its pin's name."""
    related, pin_name, sense = key
    return [dict(g, pin=pin["name"]) for pin in cell["pins"] if pin["name"] == pin_name
            for g in pin.get("timing", []) if (g["related_pin"], g["timing_sense"]) == (related, sense)]


def has_default(groups):
    """True when the arc has a group without `when` beside conditional ones."""
    whens = [g["when"] for g in groups]
    return None in whens and any(w is not None for w in whens)


def slowest_when(groups, edge, slew_ns, load_pf):
    """The `when` whose nominal delay of one edge is greatest at a point, from the tables as printed
    and interpolated as a reader of the file does (at a grid point, the printed value); ties go to
    the first in sorted order."""
    conditional = {g["when"]: g for g in groups if g["when"] is not None}
    nominal = {}
    for w, g in conditional.items():
        printed = [[float(writer.NUMBER % v) for v in row] for row in g[f"cell_{edge}"]]
        nominal[w] = Table(g["index_1"], g["index_2"], printed).lookup(slew_ns, load_pf)
    return max(sorted(nominal), key=lambda w: nominal[w])


def arcs_of(view):
    """{(related_pin, pin, timing_sense): [(arc, state), ...]} of a cell, in the view's order."""
    found = {}
    for arc, state in cellchar.arc_states(view):
        found.setdefault(montecarlo.arc_key(arc), []).append((arc, state))
    return found


def committed_axes(path, name):
    """{arc key: {kind: (slews, loads)}} of the sigma tables that a committed library writes for a
    cell; a kind it leaves out is absent. A missing file or cell raises."""
    if not Path(path).exists() or not reader.has_cell(path, name):
        raise montecarlo.MonteCarloError(f"{path}: no committed library holding {name}, whose sigma axes "
                                         f"CI's sample measures")
    found = {}
    for (pin, related, sense, _, table_name), table in reader.read_tables(path, name).items():
        for kind, names in OCV_KINDS.items():
            if table_name not in names:
                continue
            axes = (list(table.index_1), list(table.index_2))
            known = found.setdefault((related, pin, sense), {}).setdefault(kind, axes)
            if known != axes:
                raise montecarlo.MonteCarloError(f"{path}: {name} {related}->{pin} carries two {kind} sigma grids")
    return found


def grid_points(axes):
    return sorted({(s, c) for slews, loads in axes.values() for s in slews for c in loads})


def on_axes(axes, kind, slew_ns, load_pf):
    slews, loads = axes.get(kind, ((), ()))
    return slew_ns in slews and load_pf in loads


# the Monte Carlo runs

class Measured:
    """The points each run has measured, per cell and state, and the run of every deck."""

    def __init__(self, corner_name, cells, views, version, thresholds, cache_folder):
        self.runs = {run: montecarlo.SampleRun(corner_name, cells, views, run, {}, version, thresholds, cache_folder)
                     for run in montecarlo.SEEDS}
        self.cells, self.views = cells, views
        self.points = {run: {name: {} for name in cells} for run in self.runs}
        self.results, self.failures = {}, {}

    def want(self, wanted):
        """Add a plan a run and cell for the points {run: {cell: {state key: points}}} not measured yet."""
        for run, by_cell in wanted.items():
            for name, by_state in by_cell.items():
                known = self.points[run][name]
                new = {key: [p for p in points if p not in known.get(key, set())] for key, points in by_state.items()}
                new = {key: points for key, points in new.items() if points}
                if not new:
                    continue
                self.runs[run].add(name, montecarlo.state_plan(self.views[name], self.cells[name], new,
                                                               between=run == "reference"))
                for key, points in new.items():
                    known.setdefault(key, set()).update(points)

    def measure(self, workers, run_root):
        # the costliest decks first, so that the round's last jobs are short
        job_list = sorted((job for r in self.runs.values() for job in r.jobs()), key=deck_cost, reverse=True)
        total = sum(len(c["decks"]) for r in self.runs.values() for c in r.cells.values())
        if job_list:
            results, failures = jobs.run(job_list, workers=workers, run_root=run_root, cached=total - len(job_list))
            self.results.update(results)
            self.failures.update(failures)


def deck_cost(job):
    """A deck's points times its devices, which its CPU time follows."""
    return sum(len(state["points"]) for state in job.params["plan"]) * len(job.params["devices"])


class RunSamples:
    """One run's cached samples of one cell: the drawn delvto and each entry's values."""

    def __init__(self, sample_run, name):
        cell = sample_run.cells[name]
        self.names = sample_run.names(name)
        if len(set(self.names)) != len(self.names):
            raise sigma.SigmaError(f"{name}: a point is measured twice in one run")
        self.devices = cell["devices"]
        found = sample_run.results(name)
        self.missing_seeds = sorted(set(montecarlo.SEEDS[sample_run.run]) - set(found)) if cell["plans"] else []
        self.seeds = sorted(found)
        for seed in self.seeds:
            if len(found[seed]["values"]) != len(self.names) or len(found[seed]["delvto_v"]) != len(self.devices):
                raise sigma.SigmaError(f"{name} seed {seed}: the cached sample does not match its plan")
        self.delvto = {seed: found[seed]["delvto_v"] for seed in self.seeds}
        self.values = {entry: {seed: found[seed]["values"][k] for seed in self.seeds}
                       for k, entry in enumerate(self.names)}
        self.cpu_s = sum(found[seed].get("cpu_s", 0.0) for seed in self.seeds)

    def good(self, entry):
        """Seeds whose sample measured the entry."""
        return [seed for seed, value in self.values.get(entry, {}).items() if "error" not in value]

    def complete(self, entry):
        return len(self.good(entry)) == montecarlo.SAMPLES

    def estimate(self, entry, table, sigma_v):
        seeds = self.good(entry)
        return sigma.estimate([self.values[entry][seed][table] for seed in seeds],
                              [self.delvto[seed] for seed in seeds], sigma_v)


def device_sigmas(devices, corner):
    return [mismatch.delvto_sigma_v(d["model"], d["w_um"], d["l_um"], d["mult"], corner.mismatch) for d in devices]


class Incomplete(RuntimeError):
    """An entry the refinement needs has fewer than SAMPLES good samples."""


def sigma_at(samples, sigma_v, key, raw_when, table, point, memo):
    """One run's regression sigma (ns) of a state's table at a point."""
    entry = key + (raw_when,) + tuple(point)
    if (entry, table) not in memo:
        if not samples.complete(entry):
            raise Incomplete(f"{key[0]}->{key[1]} when {raw_when or '(none)'} at {point[0]:g} ns, "
                             f"{point[1] * 1e3:.4g} fF: {len(samples.good(entry))} good samples")
        memo[(entry, table)] = samples.estimate(entry, table, sigma_v)
    return memo[(entry, table)].sigma


def refine(measured, grids, members, corner, workers, run_root, extend=None, out=print):
    """Both runs over every arc's sigma grid, round by round, until each grid is final. A cell whose
    entries lack samples stops refining; the sigma step leaves it out. Where a round adds points to
    an arc's NLDM axes, extend({cell: {arc key: (slews, loads)}}) measures its cells afresh on them
    and returns their new writer dicts before the next round's decks are planned."""
    stopped = {}
    while True:
        wanted = {run: {} for run in montecarlo.SEEDS}
        for (name, key), g in grids.items():
            open_grid = not g.finished and name not in stopped
            points = {"library": g.grid_points(),
                      "reference": g.reference_points() if open_grid else g.reference_grid()}
            for run, listed in points.items():
                for arc, state in members[(name, key)]:
                    wanted[run].setdefault(name, {})[montecarlo.state_key(arc, state)] = listed
        measured.want(wanted)
        measured.measure(workers, run_root)
        open_grids = [(name, key) for (name, key), g in grids.items() if not g.finished and name not in stopped]
        if not open_grids:
            return stopped
        samples = {}
        for name in sorted({name for name, _ in open_grids}):
            try:
                runs = {run: RunSamples(measured.runs[run], name) for run in measured.runs}
            except sigma.SigmaError as error:
                stopped[name] = str(error)
                continue
            sigma_v = device_sigmas(runs["library"].devices, corner)
            samples[name] = (runs, sigma_v)
        grown = {}
        for name, key in open_grids:
            if name not in samples:
                continue
            runs, sigma_v = samples[name]
            g = grids[(name, key)]
            try:
                g.advance(*run_lookups(measured.cells[name], key, members[(name, key)], runs, sigma_v))
            except Incomplete as error:
                stopped[name] = str(error)
                continue
            if g.nldm_added and g.nldm_added[-1]["round"] == g.round - 1:
                grown.setdefault(name, {})[key] = g.nldm
        for name in sorted(set(stopped) & {name for name, _ in open_grids}):
            out(f"montecarlo: {kit.short_name(name)} stops refining: {stopped[name]}")
        if grown:
            if extend is None:
                raise montecarlo.MonteCarloError(f"{', '.join(map(kit.short_name, grown))}: sigma points were "
                                                 f"added off the NLDM axes, and nothing measures them")
            for name, cell in extend(grown).items():
                measured.cells[name] = cell


def run_lookups(cell, key, states, runs, sigma_v):
    """The library run's and the reference run's sigma (ns) of one arc, as functions of (when, table,
    point); when DEFAULT is the group without `when`, which takes the slowest state at each point."""
    groups = arc_groups(cell, key)
    raw = {state["when"] or None: state["when"] for _, state in states}
    memo = {run: {} for run in runs}

    def lookup(run, when, table, point):
        if when is DEFAULT and has_default(groups):
            when = slowest_when(groups, EDGE_OF[table], *point)
        return sigma_at(runs[run], sigma_v, key, raw[when], table, point, memo[run])
    return (lambda w, t, p: lookup("library", w, t, p)), (lambda w, t, p: lookup("reference", w, t, p))


def nldm_axes(cell, view):
    """{cellchar arc key: (slews, loads)} of every arc of a cell's writer dict."""
    found = {}
    for arc in view["arcs"]:
        groups = arc_groups(cell, montecarlo.arc_key(arc))
        if not groups:
            raise montecarlo.MonteCarloError(f"{cell['name']}: no timing group {arc['related_pin']} -> {arc['pin']}")
        found[cellchar.arc_key(cell["name"], arc)] = (list(groups[0]["index_1"]), list(groups[0]["index_2"]))
    return found


def arc_grids(cells, views, header, committed=None):
    """A SigmaGrid an arc of every cell, and each arc's states: on the base axes, or with committed (a
    written library) on its sigma axes, holding the kinds it writes."""
    grids, members = {}, {}
    for name, cell in cells.items():
        written = committed_axes(committed, name) if committed is not None else None
        for key, states in arcs_of(views[name]).items():
            base, nldm = montecarlo.arc_axes(cell, *states[0], header)
            groups = arc_groups(cell, key)
            whens = [state["when"] or None for _, state in states] + ([DEFAULT] if has_default(groups) else [])
            label = f"{kit.short_name(name)} {key[0]}->{key[1]} {key[2]}"
            if written is None:
                grids[(name, key)] = SigmaGrid(label, whens, base, nldm)
            elif key not in written:
                raise montecarlo.MonteCarloError(f"{committed}: {label} has no sigma tables to measure")
            else:
                try:
                    grids[(name, key)] = SigmaGrid.committed(label, whens, written[key], base, nldm)
                except SigmaGridError as error:
                    raise montecarlo.MonteCarloError(f"{committed}: {error}") from error
            members[(name, key)] = states
    return grids, members


def committed_wanted(cells, views, header, committed):
    """{run: {cell: {state key: points}}} of CI's sample, the committed sigma axes and the states of
    each arc (when None for a state without one). The library run measures every point of the
    committed axes, the reference run the base points (every other point of the header's grid) that
    every refinement starts from."""
    wanted, axes, states = {run: {} for run in montecarlo.SEEDS}, {}, {}
    for name in cells:
        written = committed_axes(committed, name)
        for arc, state in ci_sample.ci_states(views[name]):
            key = montecarlo.arc_key(arc)
            if key not in written:
                raise montecarlo.MonteCarloError(f"{committed}: {kit.short_name(name)} {key[0]}->{key[1]} has no "
                                                 f"sigma tables for CI's sample to measure")
            (slews, loads), _ = montecarlo.arc_axes(cells[name], arc, state, header)
            axes[(name, key)] = written[key]
            states.setdefault((name, key), []).append(state["when"] or None)
            points = grid_points(written[key])
            wanted["library"].setdefault(name, {})[montecarlo.state_key(arc, state)] = points
            base = [(s, c) for s in slews for c in loads]
            off = [p for p in base if p not in points]
            if off:
                raise montecarlo.MonteCarloError(f"{committed}: {kit.short_name(name)} {key[0]}->{key[1]} sigma axes "
                                                 f"lack {len(off)} base points, first {off[0][0]:g} ns, "
                                                 f"{off[0][1] * 1e3:.4g} fF, which CI's reference run measures")
            wanted["reference"].setdefault(name, {})[montecarlo.state_key(arc, state)] = base
    return wanted, axes, states


def montecarlo_main(args):
    """kerrow montecarlo: the sample decks of both runs, measured or taken from the cache. Sample
    "all" refines each arc's sigma axes round by round from the base axes; sample "committed" measures
    every state on the committed axes, with the centres of their final cells, and refines where a
    centre misses; sample "ci" measures CI's states on the committed axes. The plans and axes are kept
    beside the nominal build for `kerrow sigma`."""
    version = cache.ngspice_version(args.cache, run_root=args.run_root)
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    cells, _ = nominal_cells(args.lib_dir, args.corner)
    if args.sample == "ci":
        cells = {name: cell for name, cell in cells.items() if kit.short_name(name) in ci_sample.CI_SAMPLE}
    cells = chosen_cells(cells, args.cells, args.corner)
    views = {name: load_view(name, args.discovery) for name in cells}
    measured = Measured(args.corner, cells, views, version, header_thresholds(header), args.cache)
    run_root = str(Path(args.run_root).resolve())
    stopped, grids = {}, {}
    extended = {"cells": [], "cpu_s": {}}

    def extend(grown):
        """The grown cells measured afresh at this corner on their arcs' NLDM axes."""
        axes = {}
        for name, arcs in grown.items():
            axes.update(nldm_axes(cells[name], views[name]))
            for (related, pin, sense), nldm in arcs.items():
                axes[cellchar.arc_key(name, {"related_pin": related, "pin": pin, "timing_sense": sense})] = nldm
        names = sorted(grown)
        print(f"montecarlo: NLDM axes grown by sigma centres, {', '.join(map(kit.short_name, names))} measured "
              f"afresh at {args.corner}")
        found, cpu_s = nominal.remeasure(args.corner, names, axes, args.discovery, args.jobs, run_root)
        extended["cells"] = sorted(set(extended["cells"]) | set(names))
        for phase, seconds in cpu_s.items():
            extended["cpu_s"][phase] = extended["cpu_s"].get(phase, 0.0) + seconds
        return found

    committed = Path(args.committed) / f"kerrow__{args.corner}.lib"
    if args.sample in ("all", "committed"):
        grids, members = arc_grids(cells, views, header, committed if args.sample == "committed" else None)
        stopped = refine(measured, grids, members, corner, args.jobs, run_root, extend)
        axes = {key: g.axes for key, g in grids.items()}
        states = {key: [state["when"] or None for _, state in listed] for key, listed in members.items()}
    elif args.sample == "ci":
        wanted, axes, states = committed_wanted(cells, views, header, committed)
        measured.want(wanted)
        measured.measure(args.jobs, run_root)
    else:
        raise montecarlo.MonteCarloError(f"sample {args.sample!r} is none of 'all', 'ci' and 'committed'")

    cpu_s = {run: {kit.short_name(name): sum(v.get("cpu_s", 0.0) for k, v in measured.results.items()
                                             if k.startswith(f"{run}/{kit.short_name(name)}/"))
                   for name in cells} for run in measured.runs}
    for run, r in measured.runs.items():
        decks = sum(len(c["decks"]) for c in r.cells.values())
        measured_here = sum(1 for k in measured.results if k.startswith(f"{run}/"))
        failed = sorted(name for name in measured.failures if name.startswith(f"{run}/"))
        seeds = montecarlo.SEEDS[run]
        print(f"montecarlo {run} ({args.sample}, seeds {min(seeds)}-{max(seeds)}): {decks} decks, "
              f"{decks - measured_here - len(failed)} from the cache, {len(failed)} failed, "
              f"{sum(cpu_s[run].values()):.0f} worker CPU s")
        for name in failed:
            print(f"  failed {name}: {measured.failures[name]}")
    run = runinfo.this_run(args.command or "kerrow montecarlo")
    if extended["cells"]:
        # the nominal build's writer input, with the grown cells' new rows and columns
        _, stored = nominal_cells(args.lib_dir, args.corner)
        stored["cells"] = [cells.get(cell["name"], cell) for cell in stored["cells"]]
        (Path(args.lib_dir) / f"cells.{args.corner}.json").write_text(json.dumps(stored) + "\n")
        grow_refinement(Path(args.lib_dir) / f"refinement.{args.corner}.json", grids)
    plan_path(args.lib_dir, args.corner).write_text(json.dumps(
        {"corner": args.corner, "sample": args.sample, "runs": list(montecarlo.SEEDS), "cells": sorted(cells),
         "run": run.sentence(), "worker_cpu_s": {r: sum(v.values()) for r, v in cpu_s.items()},
         "cell_cpu_s": cpu_s, "decks_measured": len(measured.results) + len(measured.failures),
         "failed_decks": measured.failures, "stopped": stopped, "nldm_grown": extended,
         "plans": {r: {name: c["plans"] for name, c in sr.cells.items()} for r, sr in measured.runs.items()},
         "arcs": [{"cell": name, "arc": list(key), "states": states[(name, key)],
                   "axes": {kind: [list(a) for a in axes_of]
                                                             for kind, axes_of in axes[(name, key)].items()},
                   **({"rounds": grids[(name, key)].round - 1, "log": grids[(name, key)].log,
                       "nldm_axes": [list(a) for a in grids[(name, key)].nldm],
                       "nldm_added": grids[(name, key)].nldm_added,
                       "final_centres": sorted(p for p, what in grids[(name, key)].measured.items()
                                               if what == "final")} if grids else {})}
                  for name, key in sorted(axes)]}, indent=None) + "\n")
    return 0


def grow_refinement(path, grids):
    """The NLDM refinement's record with the axes that sigma centres grew, and the points they added."""
    if not path.exists():
        raise montecarlo.MonteCarloError(f"{path}: no NLDM refinement record to add the sigma centres to")
    refinement = json.loads(path.read_text())
    for (name, (related, pin, sense)), g in grids.items():
        if not g.nldm_added:
            continue
        key = cellchar.arc_key(name, {"related_pin": related, "pin": pin, "timing_sense": sense})
        if key not in refinement:
            raise montecarlo.MonteCarloError(f"{path}: no record of {key}")
        refinement[key].update(slews=list(g.nldm[0]), loads=list(g.nldm[1]), sigma_centres=g.nldm_added)
    path.write_text(json.dumps(refinement, indent=1) + "\n")


# sigma tables from the cached samples

def estimate_dict(found):
    if found is None:
        return None
    return {"sigma_ns": found.sigma, "plain_sigma_ns": found.plain_sigma, "residual_share": found.residual_share,
            "mean_ns": found.mean, "samples": found.samples, "slopes_ns_per_v": list(found.slopes),
            "shares": list(found.shares)}


def group_tables(group, groups, available, axes):
    """The ocv_sigma tables of one timing group on its arc's axes ({kind: (slews, loads)}), or None
    where a state it needs was not sampled.

    available maps (related_pin, pin, timing_sense, when, table, slew, load) to the library run's
    Estimate. A group with `when` takes its state's sigma; the group without takes, entry by entry,
    the sigma of the state whose delay it holds: the slowest by the conditional groups' nominal
    delays as written, or the arc's one unconditional state.
    """
    arc = (group["related_pin"], group["pin"], group["timing_sense"])
    conditional = any(g["when"] is not None for g in groups)
    tables = {}
    for kind, (slews, loads) in axes.items():
        for table in KINDS[kind]:
            rows = []
            for s in slews:
                row = []
                for c in loads:
                    when = group["when"]
                    if when is None and conditional:
                        when = slowest_when(groups, EDGE_OF[table], s, c)
                    found = available.get(arc + (when, table, s, c))
                    if found is None:
                        return None
                    row.append(found.sigma)
                rows.append(row)
            tables[OCV[table]] = rows
        tables[AXES_KEYS[kind][0]], tables[AXES_KEYS[kind][1]] = list(slews), list(loads)
    return tables


def with_sigma(cell, available, axes, left_out=()):
    """A copy of a cell's writer dict with ocv_sigma tables in each timing group that the sampled
    states fill (less the kinds, delay or transition, in left_out), and the list of those groups.
    axes maps an arc key to its {kind: (slews, loads)}."""
    copy = json.loads(json.dumps(cell))
    filled = []
    for pin in copy["pins"]:
        for group in pin.get("timing", []):
            key = (group["related_pin"], pin["name"], group["timing_sense"])
            kinds = {kind: a for kind, a in axes.get(key, {}).items() if kind not in left_out}
            if not kinds:
                continue
            tables = group_tables(dict(group, pin=pin["name"]), arc_groups(cell, key), available, kinds)
            if tables is None:
                continue
            group.update(tables)
            filled.append({"cell": cell["name"], "pin": pin["name"], "related_pin": group["related_pin"],
                           "timing_sense": group["timing_sense"], "when": group["when"],
                           "tables": [name for name in writer.SIGMA_KINDS if name in tables]})
    return copy, filled


def state_group(cell, state):
    """The written group of an arc state: its conditional group, or the group without `when` for the
    arc's one unconditional state."""
    related, pin_name, sense, when = state
    for group in arc_groups(cell, (related, pin_name, sense)):
        if group["when"] == when:
            return group
    raise montecarlo.MonteCarloError(f"{cell['name']}: no timing group for the state {state}")


def between_points(cell, available, records, axes):
    """Each reference value off its kind's sigma axes against the state's own sigma table there,
    interpolated as OpenSTA does, and the group without `when` of each arc that has one against the
    reference value of the state it takes there: (record, interpolated sigma ns, share of M6's bound).
    A kind of table the arc's axes do not hold is not written, and is not judged."""
    found, tables, references = [], {}, {}
    for record in records:
        key = (record["related_pin"], record["pin"], record["timing_sense"])
        if record["on_grid"] or record["reference"] is None or kind_of(record["table"]) not in axes.get(key, {}):
            continue
        state = (record["related_pin"], record["pin"], record["timing_sense"], record["when"])
        references[state + (record["table"], record["slew_ns"], record["load_pf"])] = record
        found.append(judged(cell, state, record, record, available, axes, tables))
    for key, table, point in sorted({(sp[:3], sp[4], sp[5:]) for sp in references}):
        groups = arc_groups(cell, key)
        if not has_default(groups):
            continue
        when = slowest_when(groups, EDGE_OF[table], *point)
        record = references.get(key + (when, table) + point)
        if record is None:
            raise montecarlo.MonteCarloError(f"{cell['name']} {key[0]}->{key[1]}: no reference {table} of the state "
                                             f"when {when} at {point[0]:g} ns, {point[1]:g} pF, which the group "
                                             f"without when holds there")
        default = dict(record, when=None, default_of=when)
        found.append(judged(cell, key + (None,), default, record, available, axes, tables))
    return found


def judged(cell, state, record, reference, available, axes, tables):
    """(record, the written table of a group interpolated at the record's point, share of M6's bound)
    against the reference record's sigma."""
    key, kind = state[:3], kind_of(record["table"])
    if (state, kind) not in tables:
        group = state_group(cell, state)
        tables[(state, kind)] = group_tables(group, arc_groups(cell, key), available, {kind: axes[key][kind]})
    made = tables[(state, kind)]
    if made is None:
        raise montecarlo.MonteCarloError(f"{cell['name']} {state}: checked between sigma points but not sampled")
    slews, loads = axes[key][kind]
    written = Table(slews, loads, made[OCV[record["table"]]]).lookup(record["slew_ns"], record["load_pf"])
    sigma_ns = reference["reference"]["sigma_ns"]
    return record, written, abs(written - sigma_ns) / sigma_proof.bound_ns(sigma_ns)


def between_worst(checked):
    """{kind: the worst share of M6's bound between sigma points}, over every checked group."""
    worst = {}
    for record, _, share in checked:
        kind = kind_of(record["table"])
        worst[kind] = max(worst.get(kind, 0.0), share)
    return worst


def between_points_left_out(cell, checked):
    """{kind: reason} of the kinds whose interpolated sigma misses M6 at a point checked between
    sigma points, with the count and the worst point."""
    left_out = {}
    for kind in KINDS:
        mine = [c for c in checked if kind_of(c[0]["table"]) == kind]
        misses = [c for c in mine if c[2] > 1.0]
        if not misses:
            continue
        record, written, share = max(misses, key=lambda c: c[2])
        left_out[kind] = (
            f"between sigma points the refined table misses M6 at {len(misses)} of {len(mine)} points "
            f"checked, worst {share:.2f} of the bound: {record['related_pin']}->{record['pin']} {group_words(record)}, "
            f"{OCV[record['table']]} at {record['slew_ns']:g} ns, "
            f"{record['load_pf'] * 1e3:.4g} fF, interpolated {written * 1e3:.3f} ps against the reference run's "
            f"{record['reference']['sigma_ns'] * 1e3:.3f} ps")
    return left_out


def group_words(record):
    if "default_of" in record:
        return f"without when (the state when {record['default_of']} there)"
    return f"when {record['when'] or '(none)'}"


def kind_of(table):
    return "transition" if table.endswith("transition") else "delay"


def entry_record(name, entry, table, on_grid, library, reference, planned=True):
    related, pin, sense, when, s, c = entry
    return {"cell": name, "pin": pin, "related_pin": related, "timing_sense": sense, "when": when or None,
            "table": table, "slew_ns": s, "load_pf": c, "on_grid": on_grid,
            "library": estimate_dict(library), "reference": estimate_dict(reference), "reference_planned": planned}


class CellSigma:
    """Both runs' estimates of one cell's entries, or the reason it is left out."""

    def __init__(self, name, found, corner):
        self.name, self.short = name, kit.short_name(name)
        self.runs = {run: RunSamples(found[run], name) for run in found}
        library = self.runs["library"]
        self.devices = library.devices
        self.sigma_v = device_sigmas(self.devices, corner)
        self.missing = {run: r.missing_seeds for run, r in self.runs.items() if r.missing_seeds}
        short = [(entry, len(library.good(entry))) for entry in library.names if not library.complete(entry)]
        self.left_out = None
        if short:
            (related, pin, _, when, s, c), count = short[0]
            self.left_out = (f"{len(short)} entries with fewer than {montecarlo.SAMPLES} good samples in the "
                             f"library run, the first {related}->{pin} when {when or '(none)'} at {s:g} ns, "
                             f"{c * 1e3:.4g} fF: {count}")

    def draws(self):
        """(device, sigma_v, drawn delvto over the samples of both runs) of every device."""
        for k, device in enumerate(self.devices):
            values = [samples.delvto[seed][k] for samples in self.runs.values() for seed in samples.seeds]
            if len(values) >= 2:
                yield device, self.sigma_v[k], values

    def estimates(self, axes):
        """The library run's estimates by (related_pin, pin, timing_sense, when, table, slew, load), and
        the records of every entry of both runs, each on or off its kind's axes."""
        library, reference = self.runs["library"], self.runs.get("reference")
        available, records = {}, []
        for entry in library.names:
            for table in grid.TIMING:
                mine = library.estimate(entry, table, self.sigma_v)
                theirs = reference.estimate(entry, table, self.sigma_v) \
                    if reference is not None and reference.complete(entry) else None
                available[entry[:3] + (entry[3] or None, table) + entry[4:]] = mine
                on_grid = on_axes(axes.get(entry[:3], {}), kind_of(table), *entry[4:])
                planned = reference is not None and entry in reference.values
                records.append(entry_record(self.name, entry, table, on_grid, mine, theirs, planned))
        for entry in (reference.names if reference is not None else []):
            if entry in library.values or not reference.complete(entry):
                continue
            for table in grid.TIMING:
                records.append(entry_record(self.name, entry, table, False, None,
                                            reference.estimate(entry, table, self.sigma_v)))
        return available, records


def ci_arcs(view):
    """(related_pin, pin, timing_sense, when) of the states in CI's fixed sample."""
    return {montecarlo.state_key(arc, state) for arc, state in ci_sample.ci_states(view)}


def ci_sample_text():
    parts = []
    for short, chosen in ci_sample.CI_SAMPLE.items():
        if chosen is None:
            parts.append(f"every state of {short}")
        else:
            parts += [f"{short} {related}->{pin} when {when}" for related, pin, _, when in chosen]
    return ", ".join(parts)


def sigma_line(generator_line, tables, run):
    """The written file's comment: the nominal build, then which arc states carry sigma tables and the
    Monte Carlo run they come from."""
    if tables == "all":
        held = "every arc state, on sigma axes refined by the reference run"
    elif tables == "committed":
        held = "every arc state, on the sigma axes of the committed library refined at the centres of final cells"
    elif tables == "ci":
        held = f"CI's fixed sample of arc states only ({ci_sample_text()})"
    else:
        raise montecarlo.MonteCarloError(f"sample {tables!r} is none of 'all', 'ci' and 'committed'")
    return f"{generator_line} Sigma tables: `kerrow sigma`, {held}, from {run}."


def read_plan(plan_file):
    """The Monte Carlo run's file: its plans per run and cell, and each arc's sigma axes."""
    if not plan_file.exists():
        raise montecarlo.MonteCarloError(f"{plan_file}: no Monte Carlo run to take samples from; run "
                                         f"`kerrow montecarlo` first")
    try:
        plan = json.loads(plan_file.read_text())
        axes = {(item["cell"], tuple(item["arc"])): {kind: tuple(map(list, a)) for kind, a in item["axes"].items()}
                for item in plan["arcs"]}
        plans = plan["plans"]
        if "library" not in plans:
            raise KeyError("library")
    except (ValueError, KeyError, TypeError) as error:
        raise montecarlo.MonteCarloError(f"{plan_file}: garbled ({error})") from error
    return plan, plans, axes


def sigma_main(args):
    """kerrow sigma: the ocv_sigma tables from the cached samples, written into the corner's Liberty
    (and, for the whole sample, into CI's sample of it as well); no ngspice is started."""
    plan, plans, axes = read_plan(plan_path(args.lib_dir, args.corner))
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    cells, stored = nominal_cells(args.lib_dir, args.corner)
    version = cache.ngspice_version(args.cache, run_root=args.run_root)
    chosen = {name: cells[name] for name in plans["library"] if name in cells}
    if len(chosen) != len(plans["library"]):
        raise montecarlo.MonteCarloError(f"the Monte Carlo run names cells the nominal build of {args.corner} lacks")
    views = {name: load_view(name, args.discovery) for name in chosen}
    found = {run: montecarlo.SampleRun(args.corner, chosen, views, run, plans[run], version,
                                       header_thresholds(header), args.cache) for run in plans}

    draws, records, left_out, missing, tables_out, devices = [], [], {}, {}, {}, {}
    written, ci_written, lvf_groups, between = [], [], [], {}
    for name in chosen:
        c = CellSigma(name, found, corner)
        devices[name] = [dict(d, sigma_v=v) for d, v in zip(c.devices, c.sigma_v)]
        draws += list(c.draws())
        for run, seeds in c.missing.items():
            missing[f"{run}/{c.short}"] = seeds
        if c.left_out:
            left_out[c.short] = c.left_out
            continue
        cell_axes = {key: a for (cell_name, key), a in axes.items() if cell_name == name}
        available, cell_records = c.estimates(cell_axes)
        records += cell_records
        checked = between_points(cells[name], available, cell_records, cell_axes)
        kinds_out = between_points_left_out(cells[name], checked)
        between[c.short] = between_worst(checked)
        if plan["sample"] != "all":
            committed = Path(args.committed) / f"kerrow__{args.corner}.lib"
            kept = {kind for arc_axes in committed_axes(committed, name).values() for kind in arc_axes}
            kinds_out.update({kind: f"left out of {committed}, whose run found it missing M6 between sigma points"
                              for kind in set(KINDS) - kept})
        for kind, reason in kinds_out.items():
            tables_out[f"{c.short}/{kind}"] = reason
        full, filled = with_sigma(cells[name], available, cell_axes, kinds_out)
        in_ci = ci_arcs(views[name]) if kit.short_name(name) in ci_sample.CI_SAMPLE else set()
        sampled, _ = with_sigma(cells[name], {k: v for k, v in available.items() if k[:4] in in_ci}, cell_axes,
                                kinds_out)
        written.append(full)
        ci_written.append(sampled)
        lvf_groups += filled
    for short, reason in left_out.items():
        print(f"sigma {args.corner}: left out {short}: {reason}")
    for name, reason in tables_out.items():
        print(f"sigma {args.corner}: {name} sigma tables left out: {reason}")
    for name, seeds in missing.items():
        print(f"sigma {args.corner}: {name}: no sample for {len(seeds)} seeds: {', '.join(map(str, seeds[:10]))}"
              + (", ..." if len(seeds) > 10 else ""))
    if not written:
        raise montecarlo.MonteCarloError(f"no cell of {args.corner} has {montecarlo.SAMPLES} good samples")
    spreads = sigma.check_spreads(sigma.pooled_spreads(draws))
    out = Path(args.lib_dir)
    writer.write_library(out / f"kerrow__{args.corner}.lib", header, corner, merged(cells, written, left_out),
                         sigma_line(stored["generator_line"], plan["sample"], plan["run"]))
    (out / "ci").mkdir(exist_ok=True)
    writer.write_library(out / "ci" / f"kerrow__{args.corner}.lib", header, corner, merged(cells, ci_written, left_out),
                         sigma_line(stored["generator_line"], "ci", plan["run"]))
    (out / f"sigma.{args.corner}.json").write_text(json.dumps(
        {"corner": args.corner, "sample": plan["sample"], "run": plan["run"], "lvf_groups": lvf_groups,
         "entries": records, "left_out": left_out, "left_out_tables": tables_out, "missing_samples": missing,
         "devices": devices, "stopped": plan.get("stopped", {}), "between_worst": between,
         "spreads": [dict(vars(s), ratio=s.ratio) for s in spreads]}, indent=None) + "\n")
    groups = sum(len(pin.get("timing", [])) for cell in written for pin in cell["pins"])
    print(f"sigma {args.corner}: {len(written)} cells, ocv_sigma tables in {len(lvf_groups)} of {groups} timing "
          f"groups ({plan['sample']} sample); delvto spread within {sigma.SPREAD_SHARE:.0%} of the model for "
          f"{len(spreads)} device sizes")
    return 0


def merged(cells, with_tables, left_out):
    """Every cell of the nominal build in its order, those sampled with their sigma tables, less the
    cells left out for lack of samples."""
    done = {cell["name"]: cell for cell in with_tables}
    return [done.get(name, cell) for name, cell in cells.items() if kit.short_name(name) not in left_out]
