import os

from kerrow import corners, kit
from kerrow.characterise import capacitance, delay, grid

RUNNER = "kerrow.characterise.cell"
TABLES = grid.TIMING
# raw supply figures of each point, for internal_power
SUPPLY_TABLES = ("supply_charge_rise_pc", "supply_charge_fall_pc", "window_rise_ns", "window_fall_ns")


def cpu_s():
    t = os.times()
    return t.user + t.system


def state_key(cell, arc, state):
    return f"{arc_key(cell, arc)}/{state['when'] or '-'}"


def arc_key(cell, arc):
    return f"{kit.short_name(cell)}/{arc['related_pin']}->{arc['pin']}/{arc['timing_sense']}"


def arc_states(view):
    for arc in view["arcs"]:
        for state in arc["states"]:
            yield arc, state


def arc_deck_text(view, subckt_text, corner_name, header, arc, state):
    th = delay.Thresholds.from_header(header)
    return delay.arc_deck_text(view, subckt_text, corners.corner(corner_name), arc, state, th)


def _arc_deck(text, params):
    corner = corners.corner(params["corner"])
    th = delay.Thresholds.from_header(params["header"])
    return delay.ArcDeck(text, corner, params["arc"], th, supply=params["supply"]), th


def max_load_job(text, params):
    """Runner: the load (pF) at which this state's slower output slew reaches default_max_transition."""
    start = cpu_s()
    deck, _ = _arc_deck(text, params)
    known = []

    def measure(load_pf):
        point = deck.point(params["slew_ns"], load_pf, delay.guess_at(known, load_pf))
        known.append((load_pf, point))
        return point
    try:
        found = grid.load_at_slew_pf(measure, params["max_transition_ns"])
    finally:
        deck.close()
    return {"max_load_pf": found, "cpu_s": cpu_s() - start}


def points_job(text, params):
    """Runner: every figure of one arc state at the (slew, load) points of params["points"].

    Points of one slew run in rising load, each guessed from the loads before it, so the first point of
    a slew is the only one without a guess.
    """
    start = cpu_s()
    deck, _ = _arc_deck(text, params)
    wanted = [tuple(p) for p in params["points"]]
    found = {}
    try:
        for slew in sorted({s for s, _ in wanted}):
            known = []
            for load in sorted(c for s, c in wanted if s == slew):
                point = deck.point(slew, load, delay.guess_at(known, load))
                known.append((load, point))
                found[(slew, load)] = {name: point[name] for name in TABLES + SUPPLY_TABLES}
    finally:
        deck.close()
    return {"points": [found[p] for p in wanted], "cpu_s": cpu_s() - start}


def pincap_deck_text(view, subckt_text, corner_name, pin, state, ramp_ns):
    return capacitance.deck_text(view, subckt_text, corners.corner(corner_name), pin, state, ramp_ns)


def pincap_job(text, params):
    """Runner: rise and fall capacitance (pF) of one input pin in one side state."""
    start = cpu_s()
    rise, fall = capacitance.pin_capacitance_pf(text, corners.corner(params["corner"]), params["cell"], params["pin"])
    return {"rise_capacitance": rise, "fall_capacitance": fall, "cpu_s": cpu_s() - start}


def pin_states(view, pin):
    """The side states in which an input pin moves an output: its capacitance is taken there."""
    states = [state for arc, state in arc_states(view) if arc["related_pin"] == pin]
    if not states:
        raise delay.MeasureError(f"{view['cell']}: input {pin} sensitises no output")
    return states


def timing_groups(view, arc, arc_grid):
    """The writer's timing groups of one arc: the group without `when` (each entry from the slowest
    state) and, where the arc has several states or a conditional one, one group a state."""
    whens = [state["when"] for state in arc["states"]]
    groups = [(None, arc_grid.tables(grid.DEFAULT if len(whens) > 1 else arc_grid.states[0]))]
    if len(whens) > 1 or whens[0]:
        groups += [(when, arc_grid.tables(when or "-")) for when in whens if when]
    return [{"related_pin": arc["related_pin"], "timing_sense": arc["timing_sense"], "when": when,
             "index_1": list(arc_grid.slews), "index_2": list(arc_grid.loads), **tables}
            for when, tables in groups]


def liberty_cell(view, area_um2, arc_grids, max_load_pf, pin_caps, power):
    """The writer's dict for one cell from its arc grids, capacitances and power figures (power:
    leakage_power, cell_leakage_power, and internal_power groups by input and by output)."""
    pins = []
    for pin in view["inputs"]:
        rise, fall = pin_caps[pin]
        entry = {"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                 "rise_capacitance": rise, "fall_capacitance": fall}
        if power["inputs"].get(pin):
            entry["internal_power"] = power["inputs"][pin]
        pins.append(entry)
    for out in view["outputs"]:
        timing = []
        for arc in view["arcs"]:
            if arc["pin"] == out:
                timing += timing_groups(view, arc, arc_grids[arc_key(view["cell"], arc)])
        pins.append({"name": out, "direction": "output", "function": view["functions"][out],
                     "max_capacitance": max_load_pf[out], "timing": timing,
                     "internal_power": power["outputs"][out]})
    return {"name": view["cell"], "area": area_um2, "pg_pins": view["pg_pins"],
            "related_bias_pin": view.get("related_bias_pin", {}), "pins": pins,
            "leakage_power": power["leakage_power"], "cell_leakage_power": power["cell_leakage_power"]}
