"""One cell at one corner: the jobs that measure it, and the Liberty cell built from their results.

Phase 1 finds each output's max_capacitance (the load at which its slowest state reaches the
header's default_max_transition); phase 2 measures every arc state's four tables on the header's
slew index and a load axis to that max_capacitance, and every input's rise and fall capacitance.
Every job is one deck in one worker; a failed job leaves its cell out, never a default.
"""
from kerrow import corners, kit
from kerrow.characterise import capacitance, delay, grid

RUNNER = "kerrow.characterise.cell"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def state_key(cell, arc, state):
    return f"{kit.short_name(cell)}/{arc['related_pin']}->{arc['pin']}/{arc['timing_sense']}/{state['when'] or '-'}"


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
    return delay.ArcDeck(text, corner, params["arc"], th), th


def max_load_job(text, params):
    """Runner: the load (pF) at which this state's slower output slew reaches default_max_transition."""
    deck, _ = _arc_deck(text, params)
    last = {}

    def measure(load_pf):
        last["point"] = deck.point(params["slew_ns"], load_pf, last.get("point"))
        return last["point"]
    try:
        return {"max_load_pf": grid.load_at_slew_pf(measure, params["max_transition_ns"])}
    finally:
        deck.close()


def table_job(text, params):
    """Runner: the four NLDM tables of one arc state, slews by rows, loads by columns (ns)."""
    deck, _ = _arc_deck(text, params)
    tables = {name: [] for name in TABLES}
    try:
        for slew in params["slews_ns"]:
            rows = {name: [] for name in TABLES}
            previous = None
            for load in params["loads_pf"]:
                previous = deck.point(slew, load, previous)
                for name in TABLES:
                    rows[name].append(previous[name])
            for name in TABLES:
                tables[name].append(rows[name])
    finally:
        deck.close()
    return tables


def stack_rows(row_tables):
    """One state's tables from its slew rows, in index order."""
    return {name: [row for part in row_tables for row in part[name]] for name in TABLES}


def pincap_deck_text(view, subckt_text, corner_name, pin, state, ramp_ns):
    return capacitance.deck_text(view, subckt_text, corners.corner(corner_name), pin, state, ramp_ns)


def pincap_job(text, params):
    """Runner: rise and fall capacitance (pF) of one input pin in one side state."""
    rise, fall = capacitance.pin_capacitance_pf(text, corners.corner(params["corner"]), params["cell"], params["pin"])
    return {"rise_capacitance": rise, "fall_capacitance": fall}


def pin_states(view, pin):
    """The side states in which an input pin moves an output: its capacitance is taken there."""
    states = [state for arc, state in arc_states(view) if arc["related_pin"] == pin]
    if not states:
        raise delay.MeasureError(f"{view['cell']}: input {pin} sensitises no output")
    return states


def slowest_state_tables(state_tables):
    """The group without `when`: per entry and edge, the slowest state's delay with that state's slew."""
    first = next(iter(state_tables.values()))
    rows, cols = len(first["cell_rise"]), len(first["cell_rise"][0])
    merged = {name: [[None] * cols for _ in range(rows)] for name in TABLES}
    for edge in ("rise", "fall"):
        for i in range(rows):
            for j in range(cols):
                # Sorted keys break exact ties the same way every run.
                key = max(sorted(state_tables), key=lambda k: state_tables[k][f"cell_{edge}"][i][j])
                merged[f"cell_{edge}"][i][j] = state_tables[key][f"cell_{edge}"][i][j]
                merged[f"{edge}_transition"][i][j] = state_tables[key][f"{edge}_transition"][i][j]
    return merged


def liberty_cell(view, area_um2, slews_ns, loads_pf, max_load_pf, state_tables, pin_caps):
    """The writer's dict for one cell from its measured tables and capacitances."""
    pins = []
    for pin in view["inputs"]:
        rise, fall = pin_caps[pin]
        pins.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall})
    for out in view["outputs"]:
        timing = []
        for arc in view["arcs"]:
            if arc["pin"] != out:
                continue
            tables = {state["when"]: state_tables[state_key(view["cell"], arc, state)] for state in arc["states"]}
            groups = [(None, slowest_state_tables(tables))]
            if len(arc["states"]) > 1 or arc["states"][0]["when"]:
                groups += [(state["when"], tables[state["when"]]) for state in arc["states"] if state["when"]]
            for when, t in groups:
                timing.append({"related_pin": arc["related_pin"], "timing_sense": arc["timing_sense"],
                               "when": when, "index_1": list(slews_ns), "index_2": list(loads_pf[out]),
                               **{name: t[name] for name in TABLES}})
        pins.append({"name": out, "direction": "output", "function": view["functions"][out],
                     "max_capacitance": max_load_pf[out], "timing": timing})
    return {"name": view["cell"], "area": area_um2, "pg_pins": view["pg_pins"],
            "related_bias_pin": view.get("related_bias_pin", {}), "pins": pins}
