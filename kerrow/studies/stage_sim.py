from pathlib import Path

import numpy as np

from kerrow import corners, jobs, kit, ngspice
from kerrow.characterise import delay
from kerrow.characterise.cell import cpu_s
from kerrow.studies import stage_design

DECKS = Path(__file__).resolve().parent.parent / "decks"
HALF = 0.5
LEAD_IN_NS = 0.1
# the product's step ceiling is the fastest expected edge over delay.STEPS_PER_EDGE; the time-step
# term of the budget compares it with a run at a quarter of it
FINE_DIVISOR = 4
STAGE_RUNNER = "kerrow.studies.stage_sim:stage_job"
POINT_RUNNER = "kerrow.characterise.cell:points_job"


class StageRunError(RuntimeError):
    """A stage run whose nets do not switch once a launch, or a direct run that gives no value."""


# the transistor-level stage

def window_ns(slowest_path_ns, ramp_ns):
    """How long the launch is given: twice the slowest path the library predicts and ten ramps."""
    return 2 * slowest_path_ns + 10 * ramp_ns


def copy_of(path):
    """The stage copy that times a path: xrise for c0's rising launch, xfall for the rest."""
    return "rise" if path.start == "c0" and path.start_edge == "rise" else "fall"


def node(netlist, copy, net):
    """The deck's node of a stage net in one copy: ports are top-level nodes, inner nets are read
    through the instance."""
    if net == "req":
        return "req"
    if net in netlist.inputs or net in netlist.outputs:
        return f"{copy}_{net}"
    return f"x{copy}.{net}"


def path_nodes(netlist, paths):
    """{(copy, net): node} of every net a timed path passes."""
    found = {}
    for p in paths:
        copy = copy_of(p)
        for net in [p.start] + [a.out_net for a in p.arcs]:
            found[(copy, net)] = node(netlist, copy, net)
    return found


def copy_ports(netlist, copy, levels):
    nets = []
    for port in stage_design.subckt_ports(netlist):
        if port in ("VPWR", "VGND") or port in levels:
            nets.append(port)
        else:
            nets.append(node(netlist, copy, port))
    return " ".join(nets)


def stage_deck_text(design, netlist, netlist_path, subckts, corner, thresholds, nodes, slowest_path_ns,
                    fastest_slew_ns, fine=False):
    """stage.sp for one corner. fastest_slew_ns sets the step ceiling (a quarter of it with fine);
    slowest_path_ns the window after the launch."""
    vdd = corner.vdd
    ramp = thresholds.ramp_ns(design.launch_slew_ns)
    start = LEAD_IN_NS
    tmax = fastest_slew_ns / delay.STEPS_PER_EDGE / (FINE_DIVISOR if fine else 1)
    levels = {port: level for port, level in stage_design.held_levels(design).items() if port in netlist.inputs}
    fields = dict(
        title=f"bundled-data stage, N = {design.chain_stages}, at {corner.name}" + (", quarter step" if fine else ""),
        chain_stages=design.chain_stages, corner=corner.name, netlist_name=Path(netlist_path).name,
        netlist=str(Path(netlist_path).resolve()), vdd=vdd, half_v=f"{HALF * vdd:.6g}",
        launch_slew_ns=f"{design.launch_slew_ns:g}", ramp_ns=f"{ramp:.6g}",
        start_ns=f"{start:.6g}", end_ns=f"{start + ramp:.6g}",
        models="\n".join(kit.model_cards(corner.process)), temp_c=corner.temp,
        subckts="\n".join(subckts[c].strip() for c in stage_design.CELLS),
        held="\n".join(f"V{port} {port} 0 {vdd if level else 0}" for port, level in levels.items()),
        fall_ports=copy_ports(netlist, "fall", levels), rise_ports=copy_ports(netlist, "rise", levels),
        saves=" ".join(f"v({n})" for n in sorted(set(nodes))),
        tmax_ns=f"{tmax:.6g}", tstop_ns=f"{start + ramp + window_ns(slowest_path_ns, ramp):.6g}")
    return (DECKS / "stage.sp").read_text().format(**fields)


def crossings(time_s, volts, level_v):
    """Every crossing of level_v as (time in ns, 'rise' or 'fall'), interpolated."""
    above = volts >= level_v
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level_v - volts[k]) / (volts[k + 1] - volts[k])
        found.append((1e9 * float(time_s[k] + share * (time_s[k + 1] - time_s[k])),
                      "rise" if above[k + 1] else "fall"))
    return found


def stage_job(text, params):
    """Runner: one stage run; every saved node's 50% crossings."""
    began = cpu_s()
    level_v = HALF * params["vdd"]
    found, steps = ngspice.run_deck(text, lambda live: (
        {n: crossings(live.vector("time"), live.vector(f"v({n})"), level_v) for n in params["nodes"]},
        len(live.vector("time"))))
    return {"crossings": found, "steps": steps, "cpu_s": cpu_s() - began}


def stage_delays(found, netlist, paths, where):
    """Each path's delay and each arc's in-stage delay, ns, from the nodes' crossings. Every node
    crosses 50% once, in its path's direction: a missing crossing (a run cut short) or an extra one
    (a glitch on a timed net) fails."""
    times = {}
    for p in paths:
        copy = copy_of(p)
        for net, edge in [(p.start, p.start_edge)] + [(a.out_net, a.out_edge) for a in p.arcs]:
            n = node(netlist, copy, net)
            seen = found.get(n, [])
            if [e for _, e in seen] != [edge]:
                raise StageRunError(f"{where}: node {n} crosses 50% as {[e for _, e in seen] or 'never'}, "
                                    f"expected one {edge}")
            times[n] = seen[0][0]
    path_ns, arc_ns = {}, {}
    for p in paths:
        copy = copy_of(p)
        previous = start = times[node(netlist, copy, p.start)]
        for k, a in enumerate(p.arcs):
            arrival = times[node(netlist, copy, a.out_net)]
            arc_ns[(p.name, k)] = arrival - previous
            previous = arrival
        path_ns[p.name] = previous - start
    return path_ns, arc_ns


def stage_job_of(name, text, vdd, nodes):
    return jobs.Job(name=name, deck=text, runner=STAGE_RUNNER, params={"vdd": vdd, "nodes": sorted(set(nodes))})


# direct single-cell runs

def view_state(view, arc):
    """The discovery's arc and state dicts for one timed arc."""
    for found in view["arcs"]:
        if (found["related_pin"], found["pin"], found["timing_sense"]) != (arc.related_pin, arc.pin, arc.timing_sense):
            continue
        for state in found["states"]:
            if (state["when"] or None) == arc.when:
                return found, state
    raise StageRunError(f"{arc.cell}: no state {arc.related_pin}->{arc.pin} when {arc.when or '(none)'}")


def point_job(name, arc, slew_ns, load_pf, views, subckts, corner_name, thresholds):
    """One direct run of a timed arc's cell at one slew and load, both edges, from DC."""
    view = views[arc.cell]
    found, state = view_state(view, arc)
    text = delay.arc_deck_text(view, subckts[arc.cell], corners.corner(corner_name), found, state,
                               delay.Thresholds.from_header(thresholds))
    params = {"corner": corner_name, "header": thresholds, "arc": found, "supply": delay.power_pin(view),
              "points": [[slew_ns, load_pf]]}
    return jobs.Job(name=name, deck=text, runner=POINT_RUNNER, params=params)

