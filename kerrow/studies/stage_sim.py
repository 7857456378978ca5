from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kerrow import corners, jobs, kit, ngspice
from kerrow.characterise import delay
from kerrow.characterise.cell import cpu_s
from kerrow.studies import stage_design

DECKS = Path(__file__).resolve().parent.parent / "decks"
HALF = 0.5
LEAD_IN_NS = 0.1
# the step ceiling is the fastest expected edge over delay.STEPS_PER_EDGE, the slew term of the arc
# runs' ceiling; the time-step term of the budget compares it with a run at a quarter of it
FINE_DIVISOR = 4
# the deck's reltol, and the factor the quarter-step run tightens it by
RELTOL = 1e-5
FINE_RELTOL = 10
STAGE_RUNNER = "kerrow.studies.stage_sim:stage_job"
POINT_RUNNER = "kerrow.characterise.cell:points_job"


class StageRunError(RuntimeError):
    """A stage run whose nets do not switch once a launch, or a direct run that gives no value."""


# the transistor-level stage

@dataclass(frozen=True)
class Sequence:
    """What the sources of one stage run do: each logic copy's c0 edges and the request's edges, in
    order, one stage cycle apart."""
    name: str
    copies: dict            # logic copy -> c0's edges
    request: tuple          # the request's edges


# both c0 edges and the request at one instant, each from the DC state
LAUNCH = Sequence("launch", {"fall": ("fall",), "rise": ("rise",)}, ("rise",))
# every timed edge one cycle after the opposite edge
HISTORY = Sequence("history", {"logic": ("fall", "rise", "fall")}, ("rise", "fall", "rise"))


def window_ns(slowest_path_ns, ramp_ns):
    """How long the last launch is given: twice the slowest path the library predicts and ten ramps."""
    return 2 * slowest_path_ns + 10 * ramp_ns


def timed_launch(sequence, path):
    """The copy that times a path and which of its start's edges launches it: the last one in the
    path's direction."""
    if path.start == "req":
        edges, copy = sequence.request, None
    else:
        found = [(c, e) for c, e in sequence.copies.items() if path.start_edge in e]
        if len(found) != 1:
            raise StageRunError(f"{sequence.name} run: {len(found)} copies launch c0 {path.start_edge}")
        copy, edges = found[0]
    if path.start_edge not in edges:
        raise StageRunError(f"{sequence.name} run: the request never makes a {path.start_edge} edge")
    return copy, len(edges) - 1 - edges[::-1].index(path.start_edge), edges


def node(netlist, copy, net):
    """The deck's node of a stage net: the chain's ports are top-level nodes and its inner nets are read
    through xchain; a logic copy's ports are prefixed with the copy and its inner nets read through it."""
    if net in netlist.part_nets("chain"):
        return net if net in netlist.inputs + netlist.outputs else f"xchain.{net}"
    if net in netlist.inputs or net in netlist.outputs:
        return f"{copy}_{net}"
    return f"x{copy}.{net}"


def path_nodes(netlist, paths, sequence):
    """Every node a timed path passes in a run of the sequence."""
    found = []
    for p in paths:
        copy = timed_launch(sequence, p)[0]
        for net in [p.start] + [a.out_net for a in p.arcs]:
            if node(netlist, copy, net) not in found:
                found.append(node(netlist, copy, net))
    return found


def part_ports(netlist, part, copy, levels):
    nets = []
    for port in stage_design.subckt_ports(netlist, part):
        nets.append(port if port in ("VPWR", "VGND") or port in levels else node(netlist, copy, port))
    return " ".join(nets)


def pwl(edges, start_ns, spacing_ns, ramp_ns, vdd):
    """A source making the edges in order, spacing_ns apart, each a straight ramp; it rests at the
    level before its first edge."""
    level = vdd if edges[0] == "fall" else 0.0
    points = [(0.0, level)]
    for k, edge in enumerate(edges):
        t = start_ns + k * spacing_ns
        new = vdd if edge == "rise" else 0.0
        points += [(t, level), (t + ramp_ns, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.9g}n {v:g}" for t, v in points) + ")"


def sequence_text(sequence, design):
    if sequence is LAUNCH:
        return ("In copy xfall c0 falls and in copy xrise it rises, while the request rises, all at one "
                "instant and each from the DC state.")
    return (f"c0 and the request each make {len(sequence.request)} edges {design.cycle_ns:g}n apart, so "
            "every edge but the first follows the opposite edge by one stage cycle.")


def stage_deck_text(design, netlist, netlist_path, subckts, corner, thresholds, nodes, slowest_path_ns,
                    fastest_slew_ns, fine=False, sequence=LAUNCH):
    """stage.sp for one corner and one sequence of launches. fastest_slew_ns sets the step ceiling
    (with fine, a quarter of it and reltol a tenth); slowest_path_ns the window after the last launch."""
    vdd = corner.vdd
    ramp = thresholds.ramp_ns(design.launch_slew_ns)
    start = LEAD_IN_NS
    spacing = design.cycle_ns
    tmax = fastest_slew_ns / delay.STEPS_PER_EDGE / (FINE_DIVISOR if fine else 1)
    levels = {port: level for port, level in stage_design.held_levels(design).items() if port in netlist.inputs}
    sources = [f"V{copy}_c0 {copy}_c0 0 {pwl(edges, start, spacing, ramp, vdd)}"
               for copy, edges in sequence.copies.items()]
    sources.append(f"Vreq req 0 {pwl(sequence.request, start, spacing, ramp, vdd)}")
    instances = [f"Xchain {part_ports(netlist, 'chain', None, levels)} stage_chain"]
    instances += [f"X{copy} {part_ports(netlist, 'logic', copy, levels)} stage_logic" for copy in sequence.copies]
    last = max(len(e) for e in list(sequence.copies.values()) + [sequence.request]) - 1
    fields = dict(
        title=f"bundled-data stage, N = {design.chain_stages}, {sequence.name} run at {corner.name}"
              + (", quarter step" if fine else ""),
        chain_stages=design.chain_stages, corner=corner.name, netlist_name=Path(netlist_path).name,
        netlist=str(Path(netlist_path).resolve()), vdd=vdd, half_v=f"{HALF * vdd:.6g}",
        launch_slew_ns=f"{design.launch_slew_ns:g}", ramp_ns=f"{ramp:.6g}", start_ns=f"{start:.6g}",
        sequence=sequence_text(sequence, design), reltol=f"{RELTOL / (FINE_RELTOL if fine else 1):g}",
        models="\n".join(kit.model_cards(corner.process)), temp_c=corner.temp,
        subckts="\n".join(subckts[c].strip() for c in stage_design.CELLS),
        held="\n".join(f"V{port} {port} 0 {vdd if level else 0}" for port, level in levels.items()),
        sources="\n".join(sources), instances="\n".join(instances),
        saves=" ".join(f"v({n})" for n in nodes), tmax_ns=f"{tmax:.6g}",
        tstop_ns=f"{start + last * spacing + ramp + window_ns(slowest_path_ns, ramp):.6g}")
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


def stage_delays(found, netlist, paths, where, sequence=LAUNCH):
    """Each path's delay and each arc's in-stage delay, ns, at the path's timed launch, from the nodes'
    crossings. Every node must cross 50% once an edge of its start, in the directions its path sets:
    a missing crossing (a run cut short) or an extra one (a glitch on a timed net) fails."""
    path_ns, arc_ns = {}, {}
    for p in paths:
        copy, index, edges = timed_launch(sequence, p)
        times = []
        for net, edge in [(p.start, p.start_edge)] + [(a.out_net, a.out_edge) for a in p.arcs]:
            n = node(netlist, copy, net)
            wanted = [edge if e == p.start_edge else stage_design.flip(edge) for e in edges]
            seen = [e for _, e in found.get(n, [])]
            if seen != wanted:
                raise StageRunError(f"{where}: node {n} crosses 50% as {seen or 'never'}, expected {wanted}")
            times.append(found[n][index][0])
        for k in range(len(p.arcs)):
            arc_ns[(p.name, k)] = times[k + 1] - times[k]
        path_ns[p.name] = times[-1] - times[0]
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

