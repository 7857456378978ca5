import json
import os
from pathlib import Path

from kerrow import corners, jobs, kit
from kerrow import runs as runinfo
from kerrow.characterise import capacitance, delay
from kerrow.characterise import cell as cellchar
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.discovery.proof import CELLS
from kerrow.liberty import header as libheader
from kerrow.report import supply as supply_report
from kerrow.studies import devices, reference, unified_delay
from kerrow.studies.reference import FIT_SUPPLIES_V, PLAYBACK_SUPPLIES_V

# CI's sample: (cell, related pin, output), every sense of each
CI_SAMPLE = (("inv_1", "A", "Y"), ("nand2_1", "A", "Y"), ("maj3_4", "C", "X"))
EDGES = ("rise", "fall")


class StudyError(RuntimeError):
    """A study that cannot start or whose runs failed."""


def chosen_arcs(views, sample):
    """[(cell, arc)] of the sample, in the views' order."""
    if sample == "all":
        return [(c, arc) for c, view in views.items() for arc in view["arcs"]]
    if sample != "ci":
        raise StudyError(f"sample {sample!r} is neither 'all' nor 'ci'")
    found = [(c, arc) for cell, related, pin in CI_SAMPLE for c in [kit.full_name(cell)]
             for arc in views[c]["arcs"] if (arc["related_pin"], arc["pin"]) == (related, pin)]
    if len(found) < len(CI_SAMPLE):
        raise StudyError("an arc of CI's sample is not in the cell views")
    return found


def tt_cells(lib_dir):
    path = Path(lib_dir) / f"cells.{reference.HEADER_CORNER}.json"
    if not path.exists():
        raise StudyError(f"{path}: no tt library to take each arc's state from; run `kerrow build` first")
    try:
        return {c["name"]: c for c in json.loads(path.read_text())["cells"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: garbled ({error})") from None


def state_edges(cell, arc):
    """{state: [output edges]} of an arc: each edge at the state its group without `when` holds at tt."""
    by_when = {state["when"] or None: state for state in arc["states"]}
    found = {}
    for edge in EDGES:
        when = reference.tt_state(cell, arc, edge)
        if when not in by_when:
            raise StudyError(f"{cell['name']}: the tt library's state {when} of {arc['related_pin']}->{arc['pin']} "
                             f"is not one the view holds")
        found.setdefault(when, []).append(edge)
    return [(by_when[w], edges) for w, edges in found.items()]


def supply_decks(view, subckt_text, arc, state, temp_c, th, pincap_ramp_ns):
    decks = {}
    for vdd in sorted(FIT_SUPPLIES_V + PLAYBACK_SUPPLIES_V, reverse=True):
        corner = reference.study_corner(vdd, temp_c)
        decks[f"{vdd:.2f}"] = {
            "arc": delay.arc_deck_text(view, subckt_text, corner, arc, state, th),
            "pincap": capacitance.deck_text(view, subckt_text, corner, arc["related_pin"], state, pincap_ramp_ns)}
    return decks


def job_name(cell, arc, state, temp_c):
    return f"supply/{cellchar.state_key(cell, arc, state)}/{temp_c:g}C"


def study_jobs(views, subckts, tt, arcs, header):
    th = delay.Thresholds.from_header(header_thresholds(header))
    slews = libheader.slew_index(header)
    pincap_ramp = th.ramp_ns(slews[len(slews) // 2])
    job_list = []
    for kind in devices.KINDS:
        w, l = devices.common_size(subckts.values(), kind)
        for temp in devices.TEMPERATURES_C:
            job_list.append(jobs.Job(name=devices.job_name(kind, temp), deck=devices.deck_text(kind, w, l, temp),
                                     runner=devices.RUNNER, params={"kind": kind, "w_um": w, "l_um": l}))
    for c, arc in arcs:
        nodes = reference.internal_nodes(views[c], subckts[c])
        for state, edges in state_edges(tt[c], arc):
            for temp in devices.TEMPERATURES_C:
                decks = supply_decks(views[c], subckts[c].text, arc, state, temp, th, pincap_ramp)
                first = next(iter(decks.values()))["arc"]
                job_list.append(jobs.Job(
                    name=job_name(c, arc, state, temp), deck=first, runner=reference.RUNNER,
                    params={"cell": c, "arc": arc, "state": state, "edges": edges, "temp_c": temp,
                            "nodes": nodes, "decks": decks, "header": header_thresholds(header),
                            "supplies": [float(v) for v in decks]}))
    return job_list


def arc_name(cell, arc):
    return f"{kit.short_name(cell)} {arc['related_pin']}->{arc['pin']} ({arc['timing_sense']})"


def fitted_arc(points, table, temp_c):
    """The stage fits of one arc, edge and temperature, and the playback against its direct runs."""
    at = {p["vdd"]: p for p in points}
    layout = [(s["node"], s["kind"]) for s in at[FIT_SUPPLIES_V[0]]["stages"]]
    for vdd in FIT_SUPPLIES_V:
        if [(s["node"], s["kind"]) for s in at[vdd]["stages"]] != layout:
            return {"failed": f"its switching stages differ between {FIT_SUPPLIES_V[0]:.2f} V and {vdd:.2f} V"}
    stages = []
    for k, (node, kind) in enumerate(layout):
        device = devices.figures_at(table, kind, temp_c)
        delays = [1e3 * at[vdd]["stages"][k]["delay_ns"] for vdd in FIT_SUPPLIES_V]
        try:
            found = unified_delay.fit(FIT_SUPPLIES_V, delays, device["vth_v"], device["s_v"])
        except unified_delay.FitError as error:
            return {"failed": f"stage {node}: {error}"}
        if found is None:
            return {"failed": f"the fit of stage {node} ({kind}) does not converge"}
        stages.append({"node": node, "kind": kind, "k_ps_per_v": found.k, "esat_l_v": found.esat_l,
                       "vth_v": found.vth, "s_v": found.s, "delays_ps": delays,
                       "residuals": list(found.residuals), "report": found.report})
    fits = [unified_delay.Fit(s["k_ps_per_v"], s["esat_l_v"], s["vth_v"], s["s_v"], (), "") for s in stages]
    fit_residuals = [unified_delay.relative_error(unified_delay.stage_sum(fits, v), 1e3 * at[v]["delay_ns"])
                     for v in FIT_SUPPLIES_V]
    playback = []
    for vdd in PLAYBACK_SUPPLIES_V:
        predicted = unified_delay.stage_sum(fits, vdd)
        direct = 1e3 * at[vdd]["delay_ns"]
        playback.append({"vdd": vdd, "predicted_ps": predicted, "direct_ps": direct,
                         "error": unified_delay.relative_error(predicted, direct)})
    found = {"stages": stages, "arc_residuals": fit_residuals, "playback": playback}
    if len(layout) > 1:
        found["output_device_only"] = output_device_only(at, layout[-1][1], table, temp_c)
    return found


def output_device_only(at, kind, table, temp_c):
    """The whole arc fitted as one stage of its output's device: what summing the stages replaces."""
    device = devices.figures_at(table, kind, temp_c)
    delays = [1e3 * at[vdd]["delay_ns"] for vdd in FIT_SUPPLIES_V]
    found = unified_delay.fit(FIT_SUPPLIES_V, delays, device["vth_v"], device["s_v"])
    if found is None:
        return {"failed": f"the fit with {kind} alone does not converge"}
    return {"kind": kind, "k_ps_per_v": found.k, "esat_l_v": found.esat_l, "residuals": list(found.residuals),
            "playback": [{"vdd": vdd, "error": unified_delay.relative_error(
                unified_delay.stage_sum([found], vdd), 1e3 * at[vdd]["delay_ns"])} for vdd in PLAYBACK_SUPPLIES_V]}


def assemble(arcs, tt, results, table):
    """One record an arc, edge and temperature: its state, reference points, fits and playback."""
    records = []
    for c, arc in arcs:
        for state, edges in state_edges(tt[c], arc):
            for temp in devices.TEMPERATURES_C:
                points = results[job_name(c, arc, state, temp)]["points"]
                for edge in edges:
                    mine = [p for p in points if p["edge"] == edge]
                    record = {"cell": kit.short_name(c), "arc": arc_name(c, arc), "related_pin": arc["related_pin"],
                              "pin": arc["pin"], "timing_sense": arc["timing_sense"], "when": state["when"] or None,
                              "edge": edge, "temp_c": temp, "points": mine}
                    record.update(fitted_arc(mine, table, temp))
                    records.append(record)
    return records


def main(args):
    """kerrow study supply: device figures, reference points, Eq. 1 fits and their playback."""
    run = runinfo.this_run(args.command or "kerrow study supply")
    header = libheader.read_header(corners.header_liberty(corners.corner(reference.HEADER_CORNER)))
    names = [kit.full_name(c) for c in CELLS]
    views = {c: load_view(c, args.discovery) for c in names}
    subckts = {c: read_subckt(v["file"], v["cell"]) for c, v in views.items()}
    tt = tt_cells(args.lib_dir)
    missing = [kit.short_name(c) for c in names if c not in tt]
    if missing:
        raise StudyError(f"{args.lib_dir}: the tt library lacks {', '.join(missing)}, whose arcs' states it gives")
    arcs = chosen_arcs(views, args.sample)
    job_list = study_jobs(views, subckts, tt, arcs, header)
    start = os.times()
    results, failures = jobs.run(job_list, workers=args.jobs, run_root=str(Path(args.run_root).resolve()))
    if failures:
        for name, reason in sorted(failures.items()):
            print(f"study supply: {name} failed: {reason}")
        return 1
    table = devices.table_of(results)
    sizes = {kind: list(devices.common_size(subckts.values(), kind)) for kind in devices.KINDS}
    records = assemble(arcs, tt, results, table)
    spent = os.times()
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    device_path, study_path = out / f"devices.{args.sample}.json", out / f"supply.{args.sample}.json"
    device_path.write_text(json.dumps({"run": run.sentence(), "sizes": sizes, "devices": table}, indent=1) + "\n")
    study_path.write_text(json.dumps(
        {"run": run.sentence(), "sample": args.sample, "records": records,
         "cpu_s": sum(r.get("cpu_s", 0.0) for r in results.values()), "wall_s": spent.elapsed - start.elapsed},
        indent=1) + "\n")
    supply_report.write(device_path, study_path, args.out)
    unfitted = [r for r in records if "failed" in r]
    print(f"study supply ({args.sample}): {len(records)} arc edges and temperatures, {len(unfitted)} without a "
          f"fit; {spent.elapsed - start.elapsed:.0f} s wall; wrote {args.out}")
    for r in unfitted:
        print(f"  no fit: {r['arc']} {r['edge']} at {r['temp_c']:g} C: {r['failed']}")
    return 0
