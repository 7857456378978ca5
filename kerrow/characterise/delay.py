import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kerrow import kit, ngspice
from kerrow.characterise import grid

DECKS = Path(__file__).resolve().parent.parent / "decks"
MAX_RERUNS = 5             # reruns of one point, wider window or finer step
SETTLED_SHARE = 0.01       # within 1% of the swing from its rail, an output has finished its edge
# The step ceiling is the smaller of the output slew over STEPS_PER_EDGE and BOUNDS_PER_STEP M5
# bounds of the expected delay; the input ramp needs none, since its crossings interpolate exactly
# between breakpoints. The second binds where the ramp is long beside the output edge, so that the
# delay is small beside the slew and M5's 2 ps floor is a small share of the edge. With the deck's
# reltol 1e-5 and trtol 1, the pair held every delay and slew within 0.16 of the M5 bound of runs at
# 400 steps an edge and a quarter bound, at tt, ss and ff and in all eight cells, over 1,527 points of
# the delay tables of lib/ at commit 7551182: every one whose slew was more than twice its delay, the
# 20 of inv_1 and of buf_8 with the greatest slew over bound, and 40 others a corner drawn at random
# (a run of the rule before it landed, not kept; its commit message gives the figures). Eight steps
# an edge alone missed by up to 1.37 of the bound there, at mux2i_1's slowest ramp at ss.
STEPS_PER_EDGE = 8
BOUNDS_PER_STEP = 3
COARSE_SLACK = 1.5         # a run stands if its step was within this factor of the ceiling its edges need
MIN_TMAX_NS = 0.001
# Inner nodes of a stack may go on charging, or hand charge back, for nanoseconds after the output
# has settled, so an edge's energy window is lengthened apart from the delay's. The edge is over when
# the window's last quarter carries at most the floor beyond the resting current of the input's new
# level (a tenth of the power proof's energy floor at 1.8 V), or when that quarter carried on as a
# geometric series at the ratio of the last two quarters is at most this share of the charge the
# edge's internal_power figure stands for, plus the floor.
SUPPLY_TAIL_SHARE = 0.01
SUPPLY_TAIL_PART = 0.25
SUPPLY_FLOOR_C = 1e-17
SUPPLY_RERUNS = 7          # doublings of the window beyond the output's
# where the ramp is long beside the output edge, a deck with an edge source takes the ramp's ceiling
# and forces the edge's own only over the expected edge: that source's PWL corners are breakpoints
PACED_GAIN = 8             # pace only where the ramp's ceiling is at least this many of the edge's
PACED_REACH_SLEWS = 1.0    # corners reach this many expected slews either side of the output's crossing
PACED_REACH_DELAY = 0.1    # and this share of the expected delay
# corners this many edge ceilings apart; the step after each corner restarts at a tenth of the
# spacing, and the first states of inv_1, a21oi_1 and maj3_4 stayed within 0.13 of the M5 bound
# of runs at forty steps an edge
PACED_CORNER_STEPS = 2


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
    return dict(
        title=f"{view['cell']} {arc['related_pin']}->{arc['pin']} when {state['when'] or '(none)'} at {corner.name}",
        cell=view["cell"], related_pin=arc["related_pin"], pin=arc["pin"], timing_sense=arc["timing_sense"],
        when=state["when"] or "(none)", models="\n".join(kit.model_cards(corner.process)),
        temp_c=corner.temp, vdd=vdd, subckt=subckt_text.strip(), supplies=supplies(view, vdd),
        side_inputs=side_inputs(state["side"], vdd), ports=" ".join(view["ports"]), power_pin=power_pin(view),
        in_v=f"{thresholds.input_rise * vdd:.6g}", out_rise_v=f"{thresholds.output_rise * vdd:.6g}",
        out_fall_v=f"{thresholds.output_fall * vdd:.6g}",
        slew_low_rise_v=f"{thresholds.slew_lower_rise * vdd:.6g}",
        slew_high_rise_v=f"{thresholds.slew_upper_rise * vdd:.6g}",
        slew_low_fall_v=f"{thresholds.slew_lower_fall * vdd:.6g}",
        slew_high_fall_v=f"{thresholds.slew_upper_fall * vdd:.6g}",
        load_pf=0.001, **ArcDeck.times(0.01, 0.1))


def arc_deck_text(view, subckt_text, corner, arc, state, thresholds):
    """One arc state's whole deck, as a library engineer could run it by hand."""
    return (DECKS / "arc.sp").read_text().format(**arc_fields(view, subckt_text, corner, arc, state, thresholds))


class ArcDeck:
    """One arc state's deck loaded in this process's ngspice; point() measures one (slew, load)."""

    def __init__(self, text, corner, arc, thresholds, session=None, supply="VPWR", source="vin", load="cload",
                 title=None, edge_source=None):
        """text None takes the deck already loaded in session (a Monte Carlo sample holds every arc);
        source and load name the related input's PWL source and the output's capacitor there. supply
        None measures no supply charge. edge_source names a PWL source tied to nothing in the cell
        whose corners pace the steps over the output edge; None keeps the edge's ceiling throughout."""
        self.session = session or ngspice.session()
        self.corner, self.th, self.vdd = corner, thresholds, corner.vdd
        self.first, self.second = output_edges(arc["timing_sense"])
        self.related, self.pin = arc["related_pin"], arc["pin"]
        self.supply, self.source, self.load = supply, source.lower(), load.lower()
        self.edge_source = edge_source and edge_source.lower()
        self.resting = {}
        if text is None:
            self.title = title or f"{arc['related_pin']}->{arc['pin']}"
        else:
            self.title = text.split("\n", 1)[0].lstrip("* ").strip()
            self.session.load(text, name=self.title)

    @staticmethod
    def times(ramp_ns, window_ns):
        start = 0.01 + 0.05 * ramp_ns
        return dict(ramp_ns=f"{ramp_ns:.6g}", t_start_ns=f"{start:.6g}", t_end_ns=f"{start + ramp_ns:.6g}",
                    tstop_ns=start + ramp_ns + window_ns)

    def point(self, slew_ns, load_pf, guess=None):
        """Both edges at one (slew, load), each in a transient of its own that starts from DC.

        guess is a neighbouring point's result: it sets the wait after the edge and the time-step
        ceiling. A run whose output has not settled is widened; one whose step was coarse for the
        edge it measured is run again with the step that edge needs. Both are counted.
        """
        ramp = self.th.ramp_ns(slew_ns)
        self.session.alter(f"{self.load} = {load_pf:.9g}p")
        found = {}
        for in_edge, out_edge in (("rise", self.first), ("fall", self.second)):
            found.update(self.edge(in_edge, out_edge, slew_ns, ramp, load_pf, guess))
        return found

    def edge(self, in_edge, out_edge, slew_ns, ramp, load_pf, guess):
        window_ns = window_guess_ns(guess, ramp, out_edge)
        edge_ns = edge_guess_ns(guess, ramp, out_edge)
        delay_ns = None if guess is None else guess[f"cell_{out_edge}"]
        start, end = (0, self.vdd) if in_edge == "rise" else (self.vdd, 0)
        last_error = "no run"
        for _ in range(MAX_RERUNS + 1):
            t = self.times(ramp, window_ns)
            self.session.alter(f"@{self.source}[pwl] = [ 0 {start} {t['t_start_ns']}n {start} {t['t_end_ns']}n {end} ]")
            tmax = step_ceiling_ns(edge_ns, delay_ns)
            span = self.pace(t, ramp, tmax, edge_ns, delay_ns)
            ceiling = tmax if span is None else ramp / STEPS_PER_EDGE
            values, settled = None, False
            try:
                self.session.command(f"tran {tmax:.6g}n {t['tstop_ns']:.6g}n 0 {ceiling:.6g}n")
                settled = self.settled(out_edge)
                if settled:
                    values = self.measure(in_edge, out_edge, t, load_pf)
            except ngspice.NgspiceError as error:
                last_error = str(error)
            self.session.destroy()
            if not settled or values is None:
                window_ns *= 2
                continue
            needed = values[f"{out_edge}_transition"]
            if tmax > step_ceiling_ns(needed, values[f"cell_{out_edge}"]) * COARSE_SLACK or \
                    not self.paced_over(span, t, ramp, values[f"cell_{out_edge}"], needed):
                edge_ns, delay_ns = needed, values[f"cell_{out_edge}"]
                continue
            if self.supply is not None and not self.supply_settled(values.pop("supply_tail"), values, out_edge,
                                                                   end, load_pf):
                values.update(self.longer_supply_run(out_edge, ramp, (start, end), window_ns, tmax, ceiling,
                                                     load_pf))
            return values
        raise MeasureError(f"{self.title}: {in_edge} at slew {slew_ns} ns, load {load_pf} pF: no complete, "
                           f"finely stepped run in {MAX_RERUNS + 1} tries (last error: {last_error})")

    def pace(self, t, ramp, step_ns, edge_ns, delay_ns):
        """Corners of the edge source every PACED_CORNER_STEPS step_ns over the expected output edge;
        returns the span they cover, or None where the whole run keeps step_ns as its ceiling.

        ngspice cuts the step to a tenth of the corners' spacing after each corner and restarts at
        first order, so an edge takes about four steps a corner; paced runs pay only where the
        ramp is long beside the edge."""
        if self.edge_source is None:
            return None
        if delay_ns is None or ramp / STEPS_PER_EDGE < PACED_GAIN * step_ns:
            self.session.alter(f"@{self.edge_source}[pwl] = [ 0 0 1 0 ]")
            return None
        ramp_start = float(t["t_start_ns"])
        crossing = ramp_start + 0.5 * ramp + delay_ns
        reach = PACED_REACH_SLEWS * edge_ns + PACED_REACH_DELAY * abs(delay_ns)
        first = max(ramp_start, crossing - reach)
        spacing = PACED_CORNER_STEPS * step_ns
        count = math.ceil((crossing + reach - first) / spacing) + 1
        corners = " ".join(f"{first + k * spacing:.6g}n {k % 2}" for k in range(count))
        self.session.alter(f"@{self.edge_source}[pwl] = [ 0 0 {corners} ]")
        return first, first + (count - 1) * spacing

    def paced_over(self, span, t, ramp, delay_ns, slew_ns):
        """The measured edge, its crossing within three quarters of its slew, lies inside the span;
        the output does not move before the ramp starts."""
        if span is None:
            return True
        ramp_start = float(t["t_start_ns"])
        crossing = ramp_start + 0.5 * ramp + delay_ns
        return span[0] <= max(ramp_start, crossing - 0.75 * slew_ns) and crossing + 0.75 * slew_ns <= span[1]

    def settled(self, out_edge):
        """The output ends the run within SETTLED_SHARE of the swing from the rail of its edge."""
        last = self.session.vector(f"v({self.pin})")[-1]
        return last >= (1 - SETTLED_SHARE) * self.vdd if out_edge == "rise" else last <= SETTLED_SHARE * self.vdd

    def measure(self, in_edge, out_edge, t, load_pf):
        """Delay, slew and supply charge of one edge, by Liberty's names, in ns and pC; slews without
        the library's derate."""
        th, vdd = self.th, self.vdd
        in_v = (th.input_rise if in_edge == "rise" else th.input_fall) * vdd
        out_v = (th.output_rise if out_edge == "rise" else th.output_fall) * vdd
        low = (th.slew_lower_rise if out_edge == "rise" else th.slew_lower_fall) * vdd
        high = (th.slew_upper_rise if out_edge == "rise" else th.slew_upper_fall) * vdd
        first, last = (low, high) if out_edge == "rise" else (high, low)
        delay_s = self.session.measure(f"meas tran cell_{out_edge} trig v({self.related}) val={in_v:.6g} "
                                       f"{in_edge}=1 targ v({self.pin}) val={out_v:.6g} {out_edge}=1")
        slew_s = self.session.measure(f"meas tran {out_edge}_transition trig v({self.pin}) val={first:.6g} "
                                      f"{out_edge}=1 targ v({self.pin}) val={last:.6g} {out_edge}=1")
        found = {f"cell_{out_edge}": delay_s * 1e9, f"{out_edge}_transition": slew_s * 1e9 / th.slew_derate}
        if self.supply is not None:
            found.update(self.supply_figures(float(t["t_start_ns"]) * 1e-9, out_edge, load_pf))
        return found

    def supply_figures(self, start_s, out_edge, load_pf):
        """Supply charge (pC) from the ramp's start to the end of the run, the window (ns), and the
        charge of the window's last quarter with that quarter's length (C, s) as supply_tail.

        The output ends the run within 1% of its rail, so a rising output's load still lacks
        C (vdd - v) of its charge. It is added: at a large load it is more than half of the internal
        energy. i(V) of a source flows into its + node, so a supply that delivers charge reads negative.
        """
        time = self.session.vector("time")
        current = -self.session.vector(f"i(v{self.supply.lower()})")
        charge, quarters, bounds = tail_charges(time, current, start_s, self.title)
        if out_edge == "rise":
            # the load's own last charge is not a tail of the cell's
            out_v = np.interp(bounds, time, self.session.vector(f"v({self.pin})"))
            quarters = [q - load_pf * 1e-12 * (b - a) for q, a, b in zip(quarters, out_v, out_v[1:])]
            charge += load_pf * 1e-12 * (self.vdd - float(out_v[-1]))
        return {f"supply_charge_{out_edge}_pc": charge * 1e12,
                f"window_{out_edge}_ns": float(time[-1] - start_s) * 1e9,
                "supply_tail": (quarters, float(bounds[-1] - bounds[-2]))}

    def supply_settled(self, tail, found, out_edge, end_v, load_pf):
        """The window's last quarter carries at most SUPPLY_FLOOR_C beyond the resting current of the
        input's end level, or the charge still to come (charge_to_come) is within SUPPLY_TAIL_SHARE of
        the charge the edge's internal_power stands for, less half the load's C vdd as the split model
        takes it, plus SUPPLY_FLOOR_C."""
        quarters, quarter_s = tail
        figure_c = found[f"supply_charge_{out_edge}_pc"] * 1e-12 - 0.5 * load_pf * 1e-12 * self.vdd
        steady_c = self.resting_current(end_v) * quarter_s
        third_c, last_c = (q - steady_c for q in quarters)
        return abs(last_c) <= SUPPLY_FLOOR_C or \
            charge_to_come(third_c, last_c) <= SUPPLY_TAIL_SHARE * abs(figure_c) + SUPPLY_FLOOR_C

    def resting_current(self, input_v):
        """The current (A) the supply delivers at DC with the related input at input_v."""
        if input_v not in self.resting:
            self.resting[input_v] = resting_current(self.session, self.source, f"v{self.supply}", input_v)
        return self.resting[input_v]

    def longer_supply_run(self, out_edge, ramp, levels, window_ns, tmax, ceiling, load_pf):
        """The edge run again over a window doubled until the supply has settled; its charge and
        window only, since the delay and slew stand from the run the output settled in."""
        start, end = levels
        for _ in range(SUPPLY_RERUNS):
            window_ns *= 2
            t = self.times(ramp, window_ns)
            self.session.alter(f"@{self.source}[pwl] = [ 0 {start} {t['t_start_ns']}n {start} {t['t_end_ns']}n {end} ]")
            try:
                self.session.command(f"tran {tmax:.6g}n {t['tstop_ns']:.6g}n 0 {ceiling:.6g}n")
                found = self.supply_figures(float(t["t_start_ns"]) * 1e-9, out_edge, load_pf)
            finally:
                self.session.destroy()
            if self.supply_settled(found.pop("supply_tail"), found, out_edge, end, load_pf):
                return found
        raise MeasureError(f"{self.title}: {out_edge} output edge: the supply still draws after a window of "
                           f"{window_ns:.4g} ns ({SUPPLY_RERUNS} longer runs)")

    def close(self):
        self.session.remove_circuit()


def resting_current(session, source, supply, input_v):
    """The current (A) that the source `supply` delivers at DC with the PWL source `source` held at
    input_v; the next transient sets that source's waveform again."""
    session.alter(f"@{source.lower()}[pwl] = [ 0 {input_v} 1 {input_v} ]")
    try:
        session.command("op")
        return -float(session.vector(f"i({supply.lower()})")[0])
    finally:
        session.destroy()


def tail_charges(time_s, current_a, start_s, title):
    """Net charge from start_s to the run's end (C), and the charges of the window's last two
    quarters with their three bounds (s)."""
    inside = time_s >= start_s
    span = time_s[-1] - start_s
    bounds = np.array([time_s[-1] - 2 * SUPPLY_TAIL_PART * span, time_s[-1] - SUPPLY_TAIL_PART * span, time_s[-1]])
    quarters = []
    for first, last in zip(bounds, bounds[1:]):
        part = (time_s >= first) & (time_s <= last)
        if part.sum() < 3:
            raise MeasureError(f"{title}: fewer than 3 time points in a quarter of the supply window")
        quarters.append(float(np.trapezoid(current_a[part], time_s[part])))
    return float(np.trapezoid(current_a[inside], time_s[inside])), quarters, bounds


def charge_to_come(third_c, last_c):
    """The charge after a window whose last two quarters carried third_c and last_c: last_c r / (1 - r)
    at r = last_c / third_c, a tail that decays as it did over them; infinite where it does not decay."""
    if last_c == 0.0:
        return 0.0
    ratio = last_c / third_c if third_c != 0.0 else math.inf
    if not 0.0 < ratio < 1.0:
        return math.inf
    return abs(last_c) * ratio / (1.0 - ratio)


TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TWIN_SHARE = 1e-6


def guess_at(known, load_pf):
    """A point's delays and slews from points measured at the same slew: a straight line through the
    two nearest loads, never below the nearer one's values, or that one alone where the two are one
    load printed twice (a line through them would run off to any value)."""
    if not known:
        return None
    near = sorted(known, key=lambda item: abs(item[0] - load_pf))[:2]
    if len(near) == 1 or abs(near[0][0] - near[1][0]) <= TWIN_SHARE * abs(near[0][0]):
        return {k: near[0][1][k] for k in TIMING}
    (l0, p0), (l1, p1) = near
    share = (load_pf - l0) / (l1 - l0)
    return {k: max(p0[k] + share * (p1[k] - p0[k]), p0[k]) for k in TIMING}


def window_guess_ns(previous, ramp_ns, out_edge):
    """The wait after the edge: from a neighbouring point, else a generous first guess."""
    if previous is None:
        return 0.3 + ramp_ns
    longest = abs(previous[f"cell_{out_edge}"]) + 3.0 * previous[f"{out_edge}_transition"]
    return max(0.05, 1.2 * longest, ramp_ns)


def step_ceiling_ns(edge_ns, delay_ns):
    """The time-step ceiling of a run whose output slew and delay are expected to be edge_ns and
    delay_ns; delay_ns None where no neighbour has told it."""
    if not edge_ns > 0 or not math.isfinite(edge_ns) or (delay_ns is not None and not math.isfinite(delay_ns)):
        raise MeasureError(f"no step ceiling for an edge of {edge_ns} ns and a delay of {delay_ns} ns")
    ceiling = edge_ns / STEPS_PER_EDGE
    if delay_ns is not None:
        ceiling = min(ceiling, BOUNDS_PER_STEP * grid.m5_bound_ns(delay_ns))
    return max(MIN_TMAX_NS, ceiling)


def edge_guess_ns(previous, ramp_ns, out_edge):
    """The output edge the run must resolve: a neighbouring point's, else the ramp's."""
    if previous is None:
        return ramp_ns
    return previous[f"{out_edge}_transition"]
