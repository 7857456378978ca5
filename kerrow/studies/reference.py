import math

import numpy as np

from kerrow import corners
from kerrow.characterise import capacitance, delay
from kerrow.characterise.cell import cpu_s
from kerrow.liberty.table import Table
from kerrow.studies.devices import KIND_OF_EDGE
from kerrow.variation import lvf

FIT_SUPPLIES_V = (1.80, 1.40, 1.00)
PLAYBACK_SUPPLIES_V = (1.60, 1.20, 0.90)
FANOUT = 4
# a reference point's slew has settled when one more pass moves it by at most this share; the
# transition of one run at eight steps an edge repeats to about 0.3%
SETTLED_SHARE = 0.01
MAX_PASSES = 12
FIRST_SLEW_NS = 0.05
# the study's thresholds and pin-capacitance ramp are the tt library's
HEADER_CORNER = "tt_025C_1v80"
RUNNER = "kerrow.studies.reference:reference_job"


class ReferenceError(RuntimeError):
    """A reference point that could not be found or measured."""


def study_corner(vdd, temp_c):
    """A tt point of the study, named as Liberty names corners (tt_n55C_1v00)."""
    temp = f"n{-temp_c:g}" if temp_c < 0 else f"{temp_c:03g}"
    name = f"tt_{temp}C_{vdd:.2f}".replace(".", "v")
    return corners.Corner(name, "tt", vdd, temp_c, HEADER_CORNER)


def settle(passes, start, what, share=SETTLED_SHARE, count=MAX_PASSES):
    """The fixed point of x -> passes(x)[0]: returns (x, payload, passes used) for the first x that
    one more pass would move by at most `share` of itself. No fixed point within `count` passes raises."""
    x = start
    for n in range(1, count + 1):
        nxt, payload = passes(x)
        if not (math.isfinite(nxt) and nxt > 0):
            raise ReferenceError(f"{what}: a pass gave {nxt!r}")
        if abs(nxt - x) <= share * abs(x):
            return x, payload, n
        x = nxt
    raise ReferenceError(f"{what}: the slew did not settle in {count} passes (last {x:.6g} ns)")


def crossing_ns(time_s, volts, level, edge):
    """First time the waveform crosses `level` going `edge` ('rise' or 'fall'), interpolated."""
    above = volts >= level if edge == "rise" else volts <= level
    after = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(after) == 0:
        raise ReferenceError(f"no {edge} crossing of {level:.4g} V")
    k = after[0]
    share = (level - volts[k]) / (volts[k + 1] - volts[k])
    return 1e9 * float(time_s[k] + share * (time_s[k + 1] - time_s[k]))


def internal_nodes(view, subckt):
    """Nets that one channel-connected component drives into another's gates: each stage's output."""
    by_name = {t.name: t for t in subckt.transistors}
    supply = set(view["pg_pins"])
    nets = set()
    for names in view["cccs"]:
        own = [by_name[n] for n in names]
        channel = set().union(*(t.channel for t in own)) - supply
        nets |= channel & {t.g for t in subckt.transistors if t.name not in names}
    return sorted(nets - set(view["outputs"]) - set(view["inputs"]))


class StageDeck(delay.ArcDeck):
    """An arc deck that also times each switching stage node in the same runs."""

    def __init__(self, text, corner, arc, thresholds, nodes):
        super().__init__(text, corner, arc, thresholds, supply=None)
        self.nodes = list(nodes)
        for node in self.nodes:
            self.session.command(f"save v(xdut.{node})")

    def measure(self, in_edge, out_edge, t, load_pf):
        found = super().measure(in_edge, out_edge, t, load_pf)
        found["stages"] = self.stages(in_edge, out_edge, found[f"cell_{out_edge}"])
        return found

    def stages(self, in_edge, out_edge, delay_ns):
        """Stage delays from the input's crossing through each switching node to the output, in the
        order they cross; they sum to the arc's delay."""
        th, vdd = self.th, self.vdd
        time = self.session.vector("time")
        start = crossing_ns(time, self.session.vector(f"v({self.related})"),
                            (th.input_rise if in_edge == "rise" else th.input_fall) * vdd, in_edge)
        moved = []
        for node in self.nodes:
            volts = self.session.vector(f"v(xdut.{node})")
            if abs(volts[-1] - volts[0]) < 0.5 * vdd:
                continue
            edge = "rise" if volts[-1] > volts[0] else "fall"
            level = (th.output_rise if edge == "rise" else th.output_fall) * vdd
            moved.append((crossing_ns(time, volts, level, edge), node, edge))
        moved.sort()
        found, last = [], start
        for when, node, edge in moved:
            found.append({"node": node, "edge": edge, "kind": KIND_OF_EDGE[edge], "delay_ns": when - last})
            last = when
        found.append({"node": self.pin, "edge": out_edge, "kind": KIND_OF_EDGE[out_edge],
                      "delay_ns": start + delay_ns - last})
        return found


def input_edge(timing_sense, out_edge):
    if timing_sense == "positive_unate":
        return out_edge
    if timing_sense == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    raise ReferenceError(f"timing_sense {timing_sense!r} is not unate")


# the state whose delay the tt library's group without `when` holds

def tt_state(cell, arc, out_edge):
    """The `when` (None for an arc of one unconditional state) whose delay of out_edge the written tt
    library's group without `when` holds at the arc's own FO4 point there: the load four related-pin
    capacitances, the slew where the group's own transition table gives it back."""
    groups = lvf.arc_groups(cell, (arc["related_pin"], arc["pin"], arc["timing_sense"]))
    conditional = {g["when"]: g for g in groups if g["when"] is not None}
    plain = [g for g in groups if g["when"] is None]
    if not plain:
        raise ReferenceError(f"{cell['name']} {arc['related_pin']}->{arc['pin']}: no group without `when`")
    if not conditional:
        return None
    related = [p for p in cell["pins"] if p["name"] == arc["related_pin"]]
    if not related or not related[0].get("capacitance"):
        raise ReferenceError(f"{cell['name']}: no capacitance of pin {arc['related_pin']}")
    load = FANOUT * related[0]["capacitance"]
    slews = Table(plain[0]["index_1"], plain[0]["index_2"], plain[0][f"{out_edge}_transition"])
    slew, _, _ = settle(lambda s: (slews.lookup(s, load), None), FIRST_SLEW_NS,
                        f"{cell['name']} {arc['related_pin']}->{arc['pin']} at tt")
    delays = {w: Table(g["index_1"], g["index_2"], g[f"cell_{out_edge}"]).lookup(slew, load)
              for w, g in conditional.items()}
    return max(sorted(delays), key=lambda w: delays[w])


# the runner

def reference_job(text, params):
    """Runner: one arc state at one temperature, over the supplies in the order given (falling), each
    edge at its reference point. text is the first supply's arc deck; params["decks"] holds every
    supply's arc and pin-capacitance decks."""
    began = cpu_s()
    th = delay.Thresholds.from_header(params["header"])
    arc, nodes = params["arc"], params["nodes"]
    found, guesses = [], {}
    for vdd in params["supplies"]:
        corner = study_corner(vdd, params["temp_c"])
        decks = params["decks"][f"{vdd:.2f}"]
        rise, fall = capacitance.pin_capacitance_pf(decks["pincap"], corner, params["cell"], arc["related_pin"])
        load = FANOUT * (rise + fall) / 2
        deck = StageDeck(decks["arc"], corner, arc, th, nodes)
        try:
            for out_edge in params["edges"]:
                where = (f"{params['cell']} {arc['related_pin']}->{arc['pin']} {out_edge} at {vdd:.2f} V, "
                         f"{params['temp_c']:g} C")
                point = reference_point(deck, th, arc, out_edge, load, guesses.get(out_edge), where)
                guesses[out_edge] = point["values"]
                found.append({"vdd": vdd, "temp_c": params["temp_c"], "edge": out_edge, "load_pf": load,
                              "pin_capacitance_pf": [rise, fall], **point})
        finally:
            deck.close()
    return {"points": found, "cpu_s": cpu_s() - began}


def reference_point(deck, th, arc, out_edge, load_pf, guess, where):
    in_edge = input_edge(arc["timing_sense"], out_edge)
    start = guess[f"{out_edge}_transition"] if guess else FIRST_SLEW_NS
    last = {"values": guess}

    def one_pass(slew_ns):
        values = deck.edge(in_edge, out_edge, slew_ns, th.ramp_ns(slew_ns), load_pf, last["values"])
        last["values"] = {k: values[k] for k in (f"cell_{out_edge}", f"{out_edge}_transition")}
        return values[f"{out_edge}_transition"], values

    slew, values, passes = settle(one_pass, start, where)
    return {"slew_ns": slew, "delay_ns": values[f"cell_{out_edge}"],
            "transition_ns": values[f"{out_edge}_transition"], "passes": passes, "stages": values["stages"],
            "values": {k: values[k] for k in (f"cell_{out_edge}", f"{out_edge}_transition")}}
