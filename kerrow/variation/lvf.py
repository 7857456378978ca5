import json
from pathlib import Path

from kerrow import cache, corners, jobs, kit
from kerrow.characterise import grid
from kerrow.variation import mismatch, montecarlo, sigma, sigma_proof
from kerrow.characterise.library import load_view
from kerrow.liberty import header as libheader
from kerrow.liberty import reader, writer
from kerrow.liberty.table import Table
from kerrow import runs as runinfo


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


def sample_runs(corner_name, lib_dir, discovery_dir, sample, run_names, version, cache_folder="build/cache",
                only=None):
    """The SampleRun of each run name over the nominal build's cells (or those of `only`)."""
    corner = corners.corner(corner_name)
    header = libheader.read_header(corners.header_liberty(corner))
    cells, _ = nominal_cells(lib_dir, corner_name)
    if only:
        unknown = sorted(set(map(kit.full_name, only)) - set(cells))
        if unknown:
            raise montecarlo.MonteCarloError(f"not in the nominal build of {corner_name}: {', '.join(unknown)}")
        cells = {name: cells[name] for name in map(kit.full_name, only)}
    views = {name: load_view(name, discovery_dir) for name in cells}
    return [montecarlo.SampleRun(corner_name, cells, views, header, run, sample, version, cache_folder) for run in run_names]


def plan_path(lib_dir, corner_name):
    return Path(lib_dir) / f"montecarlo.{corner_name}.json"


def montecarlo_main(args):
    """kerrow montecarlo: every sample deck of the runs not yet in the cache, measured; the plan kept
    beside the nominal build for `kerrow sigma`."""
    version = cache.ngspice_version(args.cache, run_root=args.run_root)
    found = sample_runs(args.corner, args.lib_dir, args.discovery, args.sample, args.runs, version, args.cache,
                        args.cells)
    job_list = [job for r in found for job in r.jobs()]
    total = sum(len(c["decks"]) for r in found for c in r.cells.values())
    results, failures = {}, {}
    if job_list:
        results, failures = jobs.run(job_list, workers=args.jobs, run_root=str(Path(args.run_root).resolve()),
                                     cached=total - len(job_list))
    cpu_s = {r.run: sum(v.get("cpu_s", 0.0) for k, v in results.items() if k.startswith(f"{r.run}/"))
             for r in found}
    for r in found:
        decks = sum(len(c["decks"]) for c in r.cells.values())
        measured = len([j for j in job_list if j.name.startswith(f"{r.run}/")])
        failed = sorted(name for name in failures if name.startswith(f"{r.run}/"))
        seeds = montecarlo.SEEDS[r.run]
        print(f"montecarlo {r.run} ({r.sample}, seeds {min(seeds)}-{max(seeds)}): {decks} decks, "
              f"{decks - measured} from the cache, {len(failed)} failed, {cpu_s[r.run]:.0f} worker CPU s")
        for name in failed:
            print(f"  failed {name}: {failures[name]}")
    run = runinfo.this_run(args.command or "kerrow montecarlo")
    plan_path(args.lib_dir, args.corner).write_text(json.dumps(
        {"corner": args.corner, "sample": args.sample, "runs": list(args.runs), "cells": args.cells,
         "run": run.sentence(), "worker_cpu_s": cpu_s, "decks_measured": len(job_list),
         "failed_decks": failures}, indent=1) + "\n")
    return 0


# sigma tables from the cached samples

OCV = {name: f"ocv_sigma_{name}" for name in grid.TIMING}
EDGE_OF = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


class RunSamples:
    """One run's cached samples of one cell: the drawn delvto and each entry's values."""

    def __init__(self, sample_run, name):
        cell = sample_run.cells[name]
        self.names = montecarlo.entry_names(cell["plan"])
        self.devices = cell["devices"]
        found = sample_run.results(name)
        self.missing_seeds = sorted(set(cell["decks"]) - set(found))
        self.seeds = sorted(found)
        for seed in self.seeds:
            if len(found[seed]["values"]) != len(self.names) or len(found[seed]["delvto_v"]) != len(self.devices):
                raise sigma.SigmaError(f"{name} seed {seed}: the cached sample does not match its plan")
        self.delvto = {seed: found[seed]["delvto_v"] for seed in self.seeds}
        self.values = {entry: {seed: found[seed]["values"][k] for seed in self.seeds}
                       for k, entry in enumerate(self.names)}

    def good(self, entry):
        """Seeds whose sample measured the entry."""
        return [seed for seed, value in self.values.get(entry, {}).items() if "error" not in value]

    def complete(self, entry):
        return len(self.good(entry)) == montecarlo.SAMPLES

    def estimate(self, entry, table, sigma_v):
        seeds = self.good(entry)
        return sigma.estimate([self.values[entry][seed][table] for seed in seeds],
                              [self.delvto[seed] for seed in seeds], sigma_v)


def estimate_dict(found):
    if found is None:
        return None
    return {"sigma_ns": found.sigma, "plain_sigma_ns": found.plain_sigma, "residual_share": found.residual_share,
            "mean_ns": found.mean, "samples": found.samples, "slopes_ns_per_v": list(found.slopes),
            "shares": list(found.shares)}


def group_tables(group, arc_groups, available, header):
    """The four ocv_sigma tables of one timing group, or None where a state it needs was not sampled.

    available maps (related_pin, pin, timing_sense, when, table, slew, load) to the library run's
    Estimate. A group with `when` takes its state's sigma; the group without takes, entry by entry,
    the sigma of the state whose delay it holds: the slowest by the conditional groups' nominal
    delays as written (ties to the first `when` in sorted order), or the arc's one unconditional state.
    """
    slews, loads = montecarlo.sigma_grid(header, group["index_1"], group["index_2"])
    arc = (group["related_pin"], group["pin"], group["timing_sense"])
    conditional = {g["when"]: g for g in arc_groups if g["when"] is not None}
    tables = {}
    for table in grid.TIMING:
        rows = []
        for s in slews:
            row = []
            for c in loads:
                when = group["when"]
                if when is None and conditional:
                    # compared as printed, so that a reader of the file finds the same state
                    nominal = {w: float(writer.NUMBER % montecarlo.nominal_at(g, s, c)[f"cell_{EDGE_OF[table]}"])
                               for w, g in conditional.items()}
                    when = max(sorted(nominal), key=lambda w: nominal[w])
                found = available.get(arc + (when, table, s, c))
                if found is None:
                    return None
                row.append(found.sigma)
            rows.append(row)
        tables[OCV[table]] = rows
    return {"sigma_index_1": slews, "sigma_index_2": loads, **tables}


KINDS = {"delay": ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall"),
         "transition": ("ocv_sigma_rise_transition", "ocv_sigma_fall_transition")}


def kind_of(table):
    return "transition" if table.endswith("transition") else "delay"


def arc_groups_of(pin, group):
    return [dict(g, pin=pin["name"]) for g in pin.get("timing", [])
            if (g["related_pin"], g["timing_sense"]) == (group["related_pin"], group["timing_sense"])]


def with_sigma(cell, available, header, left_out=()):
    """A copy of a cell's writer dict with ocv_sigma tables in each timing group that the sampled
    states fill (less the kinds, delay or transition, in left_out), and the list of those groups."""
    copy = json.loads(json.dumps(cell))
    filled = []
    for pin in copy["pins"]:
        for group in pin.get("timing", []):
            tables = group_tables(dict(group, pin=pin["name"]), arc_groups_of(pin, group), available, header)
            if tables is None:
                continue
            for kind in left_out:
                for name in KINDS[kind]:
                    tables.pop(name)
            if len(tables) == 2:
                continue
            group.update(tables)
            filled.append({"cell": cell["name"], "pin": pin["name"], "related_pin": group["related_pin"],
                           "timing_sense": group["timing_sense"], "when": group["when"],
                           "tables": [name for name in writer.SIGMA_KINDS if name in tables]})
    return copy, filled


def state_group(cell, state):
    """The written group of an arc state, (pin dict, group): its conditional group, or the group
    without `when` for the arc's one unconditional state."""
    related, pin_name, sense, when = state
    for pin in cell["pins"]:
        for group in pin.get("timing", []):
            if pin["name"] == pin_name and (group["related_pin"], group["timing_sense"], group["when"]) == \
                    (related, sense, when):
                return pin, group
    raise montecarlo.MonteCarloError(f"{cell['name']}: no timing group for the state {state}")


def between_points(cell, available, records, header):
    """Each reference value between sigma points against the state's own sigma table there,
    interpolated as OpenSTA does: (record, interpolated sigma ns, share of M6's bound)."""
    found, tables = [], {}
    for record in records:
        if record["on_grid"] or record["reference"] is None:
            continue
        state = (record["related_pin"], record["pin"], record["timing_sense"], record["when"])
        if state not in tables:
            pin, group = state_group(cell, state)
            tables[state] = group_tables(dict(group, pin=pin["name"]), arc_groups_of(pin, group), available, header)
        made = tables[state]
        if made is None:
            raise montecarlo.MonteCarloError(f"{cell['name']} {state}: checked between sigma points but not sampled")
        name = OCV[record["table"]]
        written = Table(made["sigma_index_1"], made["sigma_index_2"], made[name]).lookup(
            record["slew_ns"], record["load_pf"])
        reference = record["reference"]["sigma_ns"]
        found.append((record, written, abs(written - reference) / sigma_proof.bound_ns(reference)))
    return found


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
            f"between sigma points the 4x4 table misses M6 at {len(misses)} of {len(mine)} header-grid points "
            f"checked, worst {share:.2f} of the bound: {record['related_pin']}->{record['pin']} when "
            f"{record['when'] or '(none)'}, {OCV[record['table']]} at {record['slew_ns']:g} ns, "
            f"{record['load_pf'] * 1e3:.4g} fF, interpolated {written * 1e3:.3f} ps against the reference run's "
            f"{record['reference']['sigma_ns'] * 1e3:.3f} ps")
    return left_out


def committed_kinds(path, name):
    """The kinds of sigma table a cell's groups carry in a committed library: CI leaves out what
    `make lib` left out. A missing file or cell raises."""
    if not Path(path).exists() or not reader.has_cell(path, name):
        raise montecarlo.MonteCarloError(f"{path}: no committed library holding {name}, whose sigma tables "
                                         f"CI's sample follows")
    written = {key[4] for key in reader.read_tables(path, name)}
    return {kind for kind, names in KINDS.items() if set(names) & written}


def entry_record(name, entry, table, on_grid, library, reference):
    related, pin, sense, when, s, c = entry
    return {"cell": name, "pin": pin, "related_pin": related, "timing_sense": sense, "when": when or None,
            "table": table, "slew_ns": s, "load_pf": c, "on_grid": on_grid,
            "library": estimate_dict(library), "reference": estimate_dict(reference)}


class CellSigma:
    """Both runs' estimates of one cell's entries, or the reason it is left out."""

    def __init__(self, name, found, corner):
        self.name, self.short = name, kit.short_name(name)
        self.runs = {run: RunSamples(found[run], name) for run in found}
        library = self.runs["library"]
        self.devices = library.devices
        self.sigma_v = [mismatch.delvto_sigma_v(d["model"], d["w_um"], d["l_um"], d["mult"], corner.mismatch)
                        for d in self.devices]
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

    def estimates(self):
        """The library run's estimates by (related_pin, pin, timing_sense, when, table, slew, load), and
        the records of every entry of both runs."""
        library, reference = self.runs["library"], self.runs.get("reference")
        available, records = {}, []
        for entry in library.names:
            for table in grid.TIMING:
                mine = library.estimate(entry, table, self.sigma_v)
                theirs = reference.estimate(entry, table, self.sigma_v) \
                    if reference is not None and reference.complete(entry) else None
                available[entry[:3] + (entry[3] or None, table) + entry[4:]] = mine
                records.append(entry_record(self.name, entry, table, True, mine, theirs))
        for entry in (reference.names if reference is not None else []):
            if entry in library.values or not reference.complete(entry):
                continue
            for table in grid.TIMING:
                records.append(entry_record(self.name, entry, table, False, None,
                                            reference.estimate(entry, table, self.sigma_v)))
        return available, records


def ci_arcs(view):
    """(related_pin, pin, timing_sense, when) of the states in CI's fixed sample."""
    return {(arc["related_pin"], arc["pin"], arc["timing_sense"], state["when"] or None)
            for arc, state in montecarlo.ci_states(view)}


def sigma_line(generator_line, tables, run):
    """The written file's comment: the nominal build, then which arc states carry sigma tables and the
    Monte Carlo run they come from."""
    if tables == "all":
        held = "every arc state"
    elif tables == "ci":
        held = (f"CI's fixed sample of arc states only (every state of {' and '.join(montecarlo.WHOLE_IN_CI)}, "
                f"the first state of each other cell)")
    else:
        raise montecarlo.MonteCarloError(f"sample {tables!r} is neither 'all' nor 'ci'")
    return f"{generator_line} Sigma tables: `kerrow sigma`, {held}, from {run}."


def sigma_main(args):
    """kerrow sigma: the ocv_sigma tables from the cached samples, written into the corner's Liberty
    (and, for the whole sample, into CI's sample of it as well); no ngspice is started."""
    plan_file = plan_path(args.lib_dir, args.corner)
    if not plan_file.exists():
        raise montecarlo.MonteCarloError(f"{plan_file}: no Monte Carlo run to take samples from; run "
                                         f"`kerrow montecarlo` first")
    plan = json.loads(plan_file.read_text())
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    cells, stored = nominal_cells(args.lib_dir, args.corner)
    version = cache.ngspice_version(args.cache, run_root=args.run_root)
    found = {r.run: r for r in sample_runs(args.corner, args.lib_dir, args.discovery, plan["sample"],
                                           plan["runs"], version, args.cache, plan.get("cells"))}
    if "library" not in found:
        raise montecarlo.MonteCarloError(f"{plan_file}: the library run (seeds 1-{montecarlo.SAMPLES}) is missing")

    draws, records, left_out, missing, tables_out, devices = [], [], {}, {}, {}, {}
    written, ci_written, lvf_groups = [], [], []
    for name in found["library"].cells:
        c = CellSigma(name, found, corner)
        devices[name] = [dict(d, sigma_v=v) for d, v in zip(c.devices, c.sigma_v)]
        draws += list(c.draws())
        for run, seeds in c.missing.items():
            missing[f"{run}/{c.short}"] = seeds
        if c.left_out:
            left_out[c.short] = c.left_out
            continue
        available, cell_records = c.estimates()
        records += cell_records
        if plan["sample"] == "all":
            checked = between_points(cells[name], available, cell_records, header)
            kinds_out = between_points_left_out(cells[name], checked)
        else:
            committed = Path(args.committed) / f"kerrow__{args.corner}.lib"
            kinds_out = {kind: f"left out of {committed} by `make lib`'s check between sigma points"
                         for kind in set(KINDS) - committed_kinds(committed, name)}
        for kind, reason in kinds_out.items():
            tables_out[f"{c.short}/{kind}"] = reason
        full, filled = with_sigma(cells[name], available, header, kinds_out)
        in_ci = ci_arcs(found["library"].cells[name]["view"])
        sampled, _ = with_sigma(cells[name], {k: v for k, v in available.items() if k[:4] in in_ci}, header,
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
    writer.write_library(out / f"kerrow__{args.corner}.lib", header, corner, written,
                         sigma_line(stored["generator_line"], plan["sample"], plan["run"]))
    (out / "ci").mkdir(exist_ok=True)
    writer.write_library(out / "ci" / f"kerrow__{args.corner}.lib", header, corner, ci_written,
                         sigma_line(stored["generator_line"], "ci", plan["run"]))
    (out / f"sigma.{args.corner}.json").write_text(json.dumps(
        {"corner": args.corner, "sample": plan["sample"], "run": plan["run"], "lvf_groups": lvf_groups,
         "entries": records, "left_out": left_out, "left_out_tables": tables_out, "missing_samples": missing,
         "devices": devices,
         "spreads": [dict(vars(s), ratio=s.ratio) for s in spreads]}, indent=None) + "\n")
    groups = sum(len(pin.get("timing", [])) for cell in written for pin in cell["pins"])
    print(f"sigma {args.corner}: {len(written)} cells, ocv_sigma tables in {len(lvf_groups)} of {groups} timing "
          f"groups ({plan['sample']} sample); delvto spread within {sigma.SPREAD_SHARE:.0%} of the model for "
          f"{len(spreads)} device sizes")
    return 0
