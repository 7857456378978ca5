from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kerrow import kit, ngspice

DECKS = Path(__file__).resolve().parent.parent / "decks"
MAX_RERUNS = 5             # reruns of one point, wider window or finer step
SETTLED_SHARE = 0.01       # within 1% of the swing from its rail, an output has finished its edge
# The step ceiling is the faster output slew over this count. The input ramp needs none: it is a
# straight line between breakpoints, so its crossings interpolate exactly. With the deck's reltol 1e-5
# and trtol 1, eight steps an edge kept every delay and slew of a21oi_1 and maj3_4 at tt and ss within
# 0.18 of the M5 bound of runs at forty (`make bench` prints the figure for each cell).
STEPS_PER_EDGE = 8
COARSE_SLACK = 1.5         # a run stands if its step was within this factor of the ceiling its edges need
MIN_TMAX_NS = 0.001


class MeasureError(RuntimeError):
    """A point that could not be measured; it gets no value."""


@dataclass(frozen=True)
class Thresholds:
    """The header's measurement points, as shares of the swing."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    @classmethod
    def from_header(cls, header):
        def pct(name):
            if name not in header:
                raise MeasureError(f"the Liberty header has no {name}")
            return float(header[name]) / 100.0
        derate = header.get("slew_derate_from_library")
        if derate is None:
            raise MeasureError("the Liberty header has no slew_derate_from_library")
        return cls(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                   pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                   pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                   pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                   float(derate))

    def ramp_ns(self, slew_ns):
        """Full-swing time of the straight-ramp driver whose measured slew is slew_ns."""
        rise = self.slew_upper_rise - self.slew_lower_rise
        fall = self.slew_upper_fall - self.slew_lower_fall
        if abs(rise - fall) > 1e-9:
            raise MeasureError("rise and fall slew thresholds differ; one ramp cannot serve both edges")
        return slew_ns * self.slew_derate / rise


def supplies(view, vdd):
    """DC sources for the pg pins: power and nwell at vdd, ground and pwell at 0."""
    level = {"primary_power": vdd, "nwell": vdd, "primary_ground": 0.0, "pwell": 0.0}
    return "\n".join(f"V{pin} {pin} 0 {level[kind]}" for pin, kind in view["pg_pins"].items())


def power_pin(view):
    found = [pin for pin, kind in view["pg_pins"].items() if kind == "primary_power"]
    if len(found) != 1:
        raise MeasureError(f"{view['cell']}: expected one primary_power pg_pin, found {found}")
    return found[0]


def side_inputs(side, vdd):
    return "\n".join(f"V{pin} {pin} 0 {vdd if level else 0}" for pin, level in side.items()) or "* no side inputs"


def output_edges(timing_sense):
    """The output edge that follows the input's rise, then the one that follows its fall."""
    if timing_sense == "positive_unate":
        return "rise", "fall"
    if timing_sense == "negative_unate":
        return "fall", "rise"
    raise MeasureError(f"timing_sense {timing_sense!r} is not unate; an arc state has one sense")


def arc_fields(view, subckt_text, corner, arc, state, thresholds):
    """The arc.sp template's fields for one arc state (the first point's times are placeholders)."""
    vdd = corner.vdd
    first, second = output_edges(arc["timing_sense"])
    out_v = {"rise": thresholds.output_rise * vdd, "fall": thresholds.output_fall * vdd}
    return dict(
        title=f"{view['cell']} {arc['related_pin']}->{arc['pin']} when {state['when'] or '(none)'} at {corner.name}",
        cell=view["cell"], related_pin=arc["related_pin"], pin=arc["pin"], timing_sense=arc["timing_sense"],
        when=state["when"] or "(none)", models="\n".join(kit.model_cards(corner.process)),
        temp_c=corner.temp, vdd=vdd, subckt=subckt_text.strip(), supplies=supplies(view, vdd),
        side_inputs=side_inputs(state["side"], vdd), ports=" ".join(view["ports"]),
        power_pin=power_pin(view), out_first=first, out_second=second,
        in_rise_v=thresholds.input_rise * vdd, in_fall_v=thresholds.input_fall * vdd,
        out_first_v=out_v[first], out_second_v=out_v[second],
        slew_rise_lower_v=thresholds.slew_lower_rise * vdd, slew_rise_upper_v=thresholds.slew_upper_rise * vdd,
        slew_fall_lower_v=thresholds.slew_lower_fall * vdd, slew_fall_upper_v=thresholds.slew_upper_fall * vdd,
        load_pf=0.001, **ArcDeck.times(0.01, 0.1))


def arc_deck_text(view, subckt_text, corner, arc, state, thresholds):
    """One arc state's whole deck, as a library engineer could run it by hand."""
    return (DECKS / "arc.sp").read_text().format(**arc_fields(view, subckt_text, corner, arc, state, thresholds))


class ArcDeck:
    """One arc state's deck loaded in this process's ngspice; point() measures one (slew, load)."""

    def __init__(self, text, corner, arc, thresholds, session=None, supply="VPWR"):
        self.session = session or ngspice.session()
        self.corner, self.th, self.vdd = corner, thresholds, corner.vdd
        self.first, self.second = output_edges(arc["timing_sense"])
        self.pin = arc["pin"]
        self.supply = supply
        self.title = text.split("\n", 1)[0].lstrip("* ").strip()
        self.session.load(text, name=self.title)

    @staticmethod
    def times(ramp_ns, window_ns):
        start = 0.01 + 0.05 * ramp_ns
        fall = start + ramp_ns + window_ns
        return dict(ramp_ns=f"{ramp_ns:.6g}", t_rise_ns=f"{start:.6g}", t_rise_end_ns=f"{start + ramp_ns:.6g}",
                    t_fall_ns=f"{fall:.6g}", t_fall_end_ns=f"{fall + ramp_ns:.6g}",
                    tstop_ns=fall + ramp_ns + window_ns)

    def point(self, slew_ns, load_pf, guess=None):
        """Both edges at one (slew, load).

        guess is a neighbouring point's result: it sets the wait after each edge and the time-step
        ceiling. A run whose output has not settled is widened; one whose step was coarse for the
        edges it measured is run again with the step those edges need. Both are counted.
        """
        ramp = self.th.ramp_ns(slew_ns)
        window_ns = window_guess_ns(guess, ramp)
        edge_ns = edge_guess_ns(guess, ramp)
        self.session.alter(f"cload = {load_pf:.9g}p")
        last_error = "no run"
        for _ in range(MAX_RERUNS + 1):
            t = self.times(ramp, window_ns)
            pwl = " ".join(f"{v}" for v in (0, 0, t["t_rise_ns"] + "n", 0, t["t_rise_end_ns"] + "n", self.vdd,
                                           t["t_fall_ns"] + "n", self.vdd, t["t_fall_end_ns"] + "n", 0))
            self.session.alter(f"@vin[pwl] = [ {pwl} ]")
            tmax = max(MIN_TMAX_NS, edge_ns / STEPS_PER_EDGE)
            try:
                values = self.session.run(f"tran {tmax:.6g}n {t['tstop_ns']:.6g}n 0 {tmax:.6g}n")
                settled = self.settled(float(t["t_fall_ns"]) * 1e-9)
                if settled:
                    values.update(self.supply_charges(t, load_pf))
            except ngspice.NgspiceError as error:
                values, settled, last_error = None, False, str(error)
            self.session.destroy()
            if not settled:
                window_ns *= 2
                continue
            result = self.result(values)
            needed = min(result["rise_transition"], result["fall_transition"])
            if tmax > max(MIN_TMAX_NS, needed / STEPS_PER_EDGE) * COARSE_SLACK:
                edge_ns = needed
                continue
            return result
        raise MeasureError(f"{self.title}: slew {slew_ns} ns, load {load_pf} pF: no complete, "
                           f"finely stepped run in {MAX_RERUNS + 1} tries (last error: {last_error})")

    def settled(self, t_second_s):
        """The output reached its rail before the second edge and again by the end."""
        time = self.session.vector("time")
        out = self.session.vector(f"v({self.pin})")
        before = out[time <= t_second_s][-1]
        after = out[-1]
        high, low = (before, after) if self.first == "rise" else (after, before)
        return high >= (1 - SETTLED_SHARE) * self.vdd and low <= SETTLED_SHARE * self.vdd

    def supply_charges(self, t, load_pf):
        """Charge drawn from the power pin over each input edge's window, with the load's tail moved
        to the rising output's window.

        The first window runs from the rising input edge to the falling one, the second from there to
        the end of the run. A window ends once the output is within 1% of its rail, so the last part
        of the load's charge is still to come: C (vdd - v) at the window's end. It belongs to the
        rising edge: it is added there, and what of it flows before the output turns in the next
        window is taken from that window. At a large load it is more than half of the internal energy.
        i(V) of a source flows into its + node, so a supply that delivers charge reads negative.
        """
        time = self.session.vector("time")
        current = -self.session.vector(f"i(v{self.supply.lower()})")
        out = self.session.vector(f"v({self.pin})")
        bounds = (float(t["t_rise_ns"]) * 1e-9, float(t["t_fall_ns"]) * 1e-9, time[-1])
        found = {}
        for edge, start, end in (("first", bounds[0], bounds[1]), ("second", bounds[1], bounds[2])):
            inside = (time >= start) & (time <= end)
            if inside.sum() < 3:
                raise MeasureError(f"{self.title}: fewer than 3 time points in the {edge} supply window")
            found[f"supply_charge_{edge}"] = float(np.trapezoid(current[inside], time[inside]))
            found[f"window_{edge}"] = float(end - start)
        load_f = load_pf * 1e-12
        if self.first == "rise":
            at_turn = float(np.interp(bounds[1], time, out))
            peak = float(out[time >= bounds[1]].max())
            found["supply_charge_first"] += load_f * (self.vdd - at_turn)
            found["supply_charge_second"] -= load_f * max(0.0, peak - at_turn)
        else:
            found["supply_charge_second"] += load_f * (self.vdd - float(out[-1]))
        return found

    def result(self, values):
        """Delays and slews in ns, by Liberty's names, slews without the library's derate; the supply
        charge of each output edge in pC and its window in ns."""
        try:
            out = {f"cell_{self.first}": values[f"{self.first}_delay"] * 1e9,
                   f"cell_{self.second}": values[f"{self.second}_delay"] * 1e9,
                   "rise_transition": values["rise_transition"] * 1e9 / self.th.slew_derate,
                   "fall_transition": values["fall_transition"] * 1e9 / self.th.slew_derate}
            for edge, name in ((self.first, "first"), (self.second, "second")):
                out[f"supply_charge_{edge}_pc"] = values[f"supply_charge_{name}"] * 1e12
                out[f"window_{edge}_ns"] = values[f"window_{name}"] * 1e9
        except KeyError as missing:
            raise MeasureError(f"{self.title}: measurement {missing} missing") from None
        return out

    def close(self):
        self.session.remove_circuit()


TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def guess_at(known, load_pf):
    """A point's delays and slews from points measured at the same slew: a straight line through the
    two nearest loads, never below the nearer one's values, or that one alone."""
    if not known:
        return None
    near = sorted(known, key=lambda item: abs(item[0] - load_pf))[:2]
    if len(near) == 1 or near[0][0] == near[1][0]:
        return {k: near[0][1][k] for k in TIMING}
    (l0, p0), (l1, p1) = near
    share = (load_pf - l0) / (l1 - l0)
    return {k: max(p0[k] + share * (p1[k] - p0[k]), p0[k]) for k in TIMING}


def window_guess_ns(previous, ramp_ns):
    """The wait after an edge: from a neighbouring point, else a generous first guess."""
    if previous is None:
        return 0.3 + ramp_ns
    longest = max(abs(previous[k]) for k in ("cell_rise", "cell_fall")) + \
        3.0 * max(previous["rise_transition"], previous["fall_transition"])
    return max(0.05, 1.2 * longest, ramp_ns)


def edge_guess_ns(previous, ramp_ns):
    """The shortest output edge the run must resolve: a neighbouring point's, else the ramp's."""
    if previous is None:
        return ramp_ns
    return min(previous["rise_transition"], previous["fall_transition"])
