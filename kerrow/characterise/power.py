import math
from collections import Counter
from pathlib import Path

import numpy as np

from kerrow import kit, ngspice
from kerrow.characterise import leakage
from kerrow.characterise.delay import Thresholds, power_pin, resting_current, side_inputs, supplies
from kerrow.discovery.boolean import levels, vector_index
from kerrow.jobs import Job

DECKS = Path(__file__).resolve().parent.parent / "decks"
RUNNER = "kerrow.characterise.power:input_power_job"
SUPPLY_TABLES = ("supply_charge_rise_pc", "supply_charge_fall_pc", "window_rise_ns", "window_fall_ns")
PJ_PER_W_NS = 1e3
START_NS = 0.05
WAIT_NS = 1.0              # first wait after each input edge, doubled while the edge still draws
# An edge is over when the last quarter of its window carries at most this share of the charge it
# moved, beyond what the input's new level draws at DC. The test is on charge, not on the current at
# the end: trapezoidal integration leaves the supply current ringing by about a microampere after an
# edge, which integrates to nothing.
TAIL_SHARE = 0.01
TAIL_PART = 0.25
# the solver's current noise carries about this much over a long wait; as energy it is some 1e-6 pJ
TAIL_FLOOR_C = 1e-18
MAX_RERUNS = 5
STEPS_PER_RAMP = 20
MAX_TMAX_NS = 0.05


class PowerError(RuntimeError):
    """An energy that could not be found: its cell gets no internal_power, never a default."""


# output pins: energies from the arc tables

def state_leakage_w(view, pin, side, leakage_w):
    """Mean leakage (W) of the two vectors that one side state gives with pin low and high."""
    found = []
    for level in (0, 1):
        name = leakage.state_when(view, {**side, pin: level})
        if name not in leakage_w:
            raise PowerError(f"{view['cell']}: no leakage for {name}")
        found.append(leakage_w[name])
    return sum(found) / 2


def state_energies_pj(tables, loads_pf, leakage_w, vdd):
    """rise_power and fall_power (pJ) of one arc state at each (slew, load) from its supply figures.

    The split switching-power model, as the kit writes its own tables: a tool counts C vdd^2 / 2 of
    switching energy on each output edge, so half of the load's C vdd^2 comes off each edge (the
    supply charges the load on the rise only, so the fall's figure is negative by about that half).
    The leakage over each window comes off both.
    """
    energies = {}
    for edge, load_share in (("rise", 0.5), ("fall", 0.5)):
        charges, windows = tables[f"supply_charge_{edge}_pc"], tables[f"window_{edge}_ns"]
        if len(charges) != len(windows):
            raise PowerError(f"{len(charges)} rows of {edge} supply charge, {len(windows)} of windows")
        rows = []
        for charge_row, window_row in zip(charges, windows):
            if not (len(charge_row) == len(window_row) == len(loads_pf)):
                raise PowerError(f"a {edge} row of {len(charge_row)} charges and {len(window_row)} windows "
                                 f"on {len(loads_pf)} loads")
            rows.append([_energy_pj(vdd, q, w, leakage_w) - load_share * c * vdd ** 2
                         for q, w, c in zip(charge_row, window_row, loads_pf)])
        energies[f"{edge}_power"] = rows
    return energies


def _energy_pj(vdd, charge_pc, window_ns, leakage_w):
    if not all(_real(v) for v in (charge_pc, window_ns)) or window_ns <= 0:
        raise PowerError(f"supply charge {charge_pc!r} pC over a window of {window_ns!r} ns")
    return vdd * charge_pc - leakage_w * window_ns * PJ_PER_W_NS


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def arc_when(arc):
    """The states of an arc in Liberty syntax, several joined by |; None for a state without side inputs."""
    whens = [state["when"] for state in arc["states"]]
    if not all(whens):
        return None
    return whens[0] if len(whens) == 1 else " | ".join(f"({w})" for w in whens)


def mean_tables(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


def internal_power(view, pin, arc_grids, leakage_w, vdd):
    """The internal_power groups of output `pin`, one an arc: [{related_pin, when, index_1, index_2,
    rise_power, fall_power}] in pJ on the arc's own grid.

    arc_grids is [(arc, grid.ArcGrid)] for the cell's arcs (those of other pins are passed over);
    leakage_w is leakage.state_watts. Where an arc has several states its group holds, per entry, the
    mean over them: the energy of an output edge from this input when every side state is as likely
    as any other, which is how OpenSTA weighs them. The group carries no `when`, as the kit writes it,
    and there is one an arc, not one a state: OpenSTA shares an output edge's energy among all the
    groups of the pin alike, so an input with more groups would weigh more. An input that drives the
    pin through two arcs of opposite sense (xnor2_1, mux2i_1 S) has two groups, each with its arc's
    states as `when` so that they differ, and weighs double.
    """
    arcs = [(arc, arc_grid) for arc, arc_grid in arc_grids if arc["pin"] == pin]
    if not arcs:
        raise PowerError(f"{view['cell']}: no arc ends on {pin}")
    arcs_of = Counter(arc["related_pin"] for arc, _ in arcs)
    groups = []
    for arc, arc_grid in arcs:
        energies = []
        for state in arc["states"]:
            p_leak_w = state_leakage_w(view, arc["related_pin"], state["side"], leakage_w)
            tables = arc_grid.tables(state["when"] or "-", SUPPLY_TABLES)
            energies.append(state_energies_pj(tables, arc_grid.loads, p_leak_w, vdd))
        groups.append({"related_pin": arc["related_pin"],
                       "when": arc_when(arc) if arcs_of[arc["related_pin"]] > 1 else None,
                       "index_1": list(arc_grid.slews), "index_2": list(arc_grid.loads),
                       **{kind: mean_tables([e[kind] for e in energies]) for kind in ("rise_power", "fall_power")}})
    return groups


# input pins: a toggle that switches no output

def quiet_states(view, pin):
    """The side states ({pin: level}, vector order) in which a toggle of pin moves no output."""
    inputs = view["inputs"]
    x = inputs.index(pin)
    side_pins = [p for p in inputs if p != pin]
    for out in view["outputs"]:
        if len(view["truth"].get(out, ())) != 2 ** len(inputs):
            raise PowerError(f"{view['cell']}: the truth table of {out} does not cover {len(inputs)} inputs")
    found = []
    for k in range(2 ** len(side_pins)):
        side = levels(k, len(side_pins))
        low, high = (vector_index(side[:x] + (v,) + side[x:]) for v in (0, 1))
        if all(view["truth"][out][low] == view["truth"][out][high] for out in view["outputs"]):
            found.append(dict(zip(side_pins, side)))
    return found


def side_when(side):
    return "&".join(pin if level else "!" + pin for pin, level in side.items()) or None


def edge_times(ramp_ns, wait_ns):
    rise_end = START_NS + ramp_ns
    fall = rise_end + wait_ns
    return {"t_rise_ns": START_NS, "t_rise_end_ns": rise_end, "t_fall_ns": fall, "t_fall_end_ns": fall + ramp_ns,
            "t_stop_ns": fall + ramp_ns + wait_ns, "tmax_ns": min(ramp_ns / STEPS_PER_RAMP, MAX_TMAX_NS)}


def input_deck_text(view, subckt_text, corner, pin, side, ramp_ns):
    supply = f"V{power_pin(view)}"
    times = {k: f"{v:.6g}" for k, v in edge_times(ramp_ns, WAIT_NS).items()}
    fields = dict(
        title=f"{view['cell']} pin {pin} input power when {side_when(side) or '(none)'} at {corner.name}",
        cell=view["cell"], pin=pin, when=side_when(side) or "(none)", vdd=corner.vdd, temp_c=corner.temp,
        supply=supply, ramp_ns=f"{ramp_ns:.6g}",
        models="\n".join(kit.model_cards(corner.process)), subckt=subckt_text.strip(),
        supplies=supplies(view, corner.vdd), side_inputs=side_inputs(side, corner.vdd),
        ports=" ".join(view["ports"]), saved=" ".join([f"i({supply})", f"v({pin})"] +
                                                       [f"v({out})" for out in view["outputs"]]),
        **times)
    return (DECKS / "input_power.sp").read_text().format(**fields)


def input_job_name(view, corner, pin, side):
    return f"{corner.name}/{kit.short_name(view['cell'])}/input_power/{pin}/{side_when(side) or '-'}"


def input_jobs(view, subckt_text, corner, header_thresholds, slews_ns):
    """One job a (input, quiet side state): rise and fall supply charge at each slew of slews_ns.

    corner is a kerrow.corners.Corner; header_thresholds the header's thresholds and derate
    (library.header_thresholds). An input with no quiet state gets no job.
    """
    th = Thresholds.from_header(header_thresholds)
    found = []
    for pin in view["inputs"]:
        for side in quiet_states(view, pin):
            text = input_deck_text(view, subckt_text, corner, pin, side, th.ramp_ns(slews_ns[0]))
            params = {"cell": view["cell"], "pin": pin, "outputs": view["outputs"], "vdd": corner.vdd,
                      "supply": f"V{power_pin(view)}", "header": dict(header_thresholds),
                      "slews_ns": list(slews_ns)}
            found.append(Job(name=input_job_name(view, corner, pin, side), deck=text, runner=RUNNER, params=params))
    return found


def input_power_job(text, params):
    """Runner: {slews_ns, supply_charge_rise_pc, supply_charge_fall_pc, window_rise_ns, window_fall_ns,
    cpu_s}, one entry a slew; charge in pC from the primary_power source."""
    start = leakage.cpu_s()
    th = Thresholds.from_header(params["header"])
    session = ngspice.session()
    session.load(text, name=f"{params['cell']} {params['pin']} input power")
    found = {name: [] for name in SUPPLY_TABLES}
    try:
        resting = resting_currents(session, params)
        for slew in params["slews_ns"]:
            point = edge_charges(session, th.ramp_ns(slew), params, resting)
            for name in SUPPLY_TABLES:
                found[name].append(point[name])
    except BaseException:
        ngspice.quietly(session.destroy)
        ngspice.quietly(session.remove_circuit)
        raise
    session.remove_circuit()
    return {"slews_ns": list(params["slews_ns"]), **found, "cpu_s": leakage.cpu_s() - start}


def resting_currents(session, params):
    """The current (A) the supply delivers at DC after each edge: the pin low after the fall, high
    after the rise."""
    return {edge: resting_current(session, "vin", params["supply"], volts)
            for edge, volts in (("fall", 0.0), ("rise", params["vdd"]))}


def edge_charges(session, ramp_ns, params, resting):
    """Supply charge (pC) and window (ns) of each edge at one ramp; the wait is doubled, a counted
    number of times, while an edge's tail still carries charge beyond the resting current of the
    input's new level (resting_currents)."""
    wait_ns = WAIT_NS
    for _ in range(MAX_RERUNS + 1):
        t = edge_times(ramp_ns, wait_ns)
        vdd = params["vdd"]
        pwl = f"0 0 {t['t_rise_ns']:.6g}n 0 {t['t_rise_end_ns']:.6g}n {vdd} {t['t_fall_ns']:.6g}n {vdd} " \
              f"{t['t_fall_end_ns']:.6g}n 0"
        session.alter(f"@vin[pwl] = [ {pwl} ]")
        session.run(f"tran {t['tmax_ns']:.6g}n {t['t_stop_ns']:.6g}n 0 {t['tmax_ns']:.6g}n")
        time_s = session.vector("time")
        current_a = -session.vector(f"i({params['supply'].lower()})")
        outputs = {out: session.vector(f"v({out.lower()})") for out in params["outputs"]}
        session.destroy()
        for out, volts in outputs.items():
            if volts.min() < vdd / 2 < volts.max():
                raise PowerError(f"{params['cell']} {params['pin']}: output {out} crosses half the swing "
                                 f"({volts.min():.3f} to {volts.max():.3f} V) in a state that should hold it")
        bounds = {"rise": (t["t_rise_ns"], t["t_fall_ns"]), "fall": (t["t_fall_ns"], time_s[-1] * 1e9)}
        point, settled = {}, True
        for edge, (first_ns, last_ns) in bounds.items():
            charge_c, gross_c, tail_c = window_charges(time_s, current_a, first_ns * 1e-9, last_ns * 1e-9)
            steady_c = resting[edge] * TAIL_PART * (last_ns - first_ns) * 1e-9
            settled = settled and edge_over(gross_c, tail_c, steady_c)
            point[f"supply_charge_{edge}_pc"] = charge_c * 1e12
            point[f"window_{edge}_ns"] = last_ns - first_ns
        if settled:
            return point
        wait_ns *= 2
    raise PowerError(f"{params['cell']} {params['pin']}: ramp {ramp_ns:.4g} ns: an edge still draws charge "
                     f"after {MAX_RERUNS + 1} runs (last wait {wait_ns / 2:.4g} ns)")


def edge_over(gross_c, tail_c, steady_c=0.0):
    """The edge is over when its window's last quarter carries no more than TAIL_SHARE of the charge
    moved (and TAIL_FLOOR_C) beyond steady_c, what the resting current gives over that quarter. A node
    of a stack that floats after the edge drifts for tens of nanoseconds at hot corners, and its
    current is not the resting one. An average, not the current at the end, because the supply current
    rings after an edge."""
    return abs(tail_c - steady_c) <= TAIL_SHARE * gross_c + TAIL_FLOOR_C


def window_charges(time_s, current_a, first_s, last_s):
    """Net charge, charge moved either way, and the net charge of the window's last quarter (C)."""
    inside = (time_s >= first_s) & (time_s <= last_s)
    tail = inside & (time_s >= last_s - TAIL_PART * (last_s - first_s))
    if tail.sum() < 3:
        raise PowerError(f"fewer than 3 time points in the last part of a window ({first_s:.4g} to {last_s:.4g} s)")
    charge = float(np.trapezoid(current_a[inside], time_s[inside]))
    gross = float(np.trapezoid(np.abs(current_a[inside]), time_s[inside]))
    return charge, gross, float(np.trapezoid(current_a[tail], time_s[tail]))


def input_groups(view, results, corner, leakage_w):
    """{input: [internal_power groups {when, index_1, rise_power, fall_power}]} in pJ; an input with
    no quiet state gets an empty list. A missing or garbled result raises PowerError."""
    found = {}
    for pin in view["inputs"]:
        found[pin] = []
        for side in quiet_states(view, pin):
            result = _input_result(results, input_job_name(view, corner, pin, side))
            p_leak_w = state_leakage_w(view, pin, side, leakage_w)
            group = {"when": side_when(side), "index_1": list(result["slews_ns"])}
            for edge in ("rise", "fall"):
                group[f"{edge}_power"] = [_energy_pj(corner.vdd, q, w, p_leak_w) for q, w in
                                          zip(result[f"supply_charge_{edge}_pc"], result[f"window_{edge}_ns"])]
            found[pin].append(group)
    return found


def _input_result(results, name):
    result = results.get(name)
    if not isinstance(result, dict):
        raise PowerError(f"{name}: no result (the job failed)")
    slews = result.get("slews_ns")
    if not isinstance(slews, list) or not slews:
        raise PowerError(f"{name}: no slews")
    for key in SUPPLY_TABLES:
        if not isinstance(result.get(key), list) or len(result[key]) != len(slews):
            raise PowerError(f"{name}: {key} is not one figure a slew")
    return result
