from kerrow.liberty.table import Table

MAX_SECANT_STEPS = 8
SLEW_MATCH_SHARE = 0.005     # the search stops when the slew is within 0.5% of the limit
FIRST_LOADS_PF = (0.01, 0.1)


class GridError(RuntimeError):
    pass


def slowest_slew_ns(point):
    return max(point["rise_transition"], point["fall_transition"])


def load_at_slew_pf(measure, limit_ns, first_loads_pf=FIRST_LOADS_PF, steps=MAX_SECANT_STEPS):
    """The load at which measure(load_pf) -> slower output slew (ns) equals limit_ns.

    Output slew grows almost linearly with load there, so secant steps converge in a few. measure returns a point dict (rise_transition, fall_transition in ns). Secant steps on load,
    counted; a search that has not matched within SLEW_MATCH_SHARE after `steps` raises.
    """
    (x0, x1) = first_loads_pf
    y0, y1 = slowest_slew_ns(measure(x0)) - limit_ns, slowest_slew_ns(measure(x1)) - limit_ns
    for _ in range(steps):
        if abs(y1) <= SLEW_MATCH_SHARE * limit_ns:
            return x1
        if y1 == y0:
            raise GridError(f"output slew does not change between {x0} and {x1} pF")
        x2 = x1 - y1 * (x1 - x0) / (y1 - y0)
        if x2 <= 0:
            x2 = min(x0, x1) / 2
        x0, y0 = x1, y1
        x1, y1 = x2, slowest_slew_ns(measure(x2)) - limit_ns
    if abs(y1) <= SLEW_MATCH_SHARE * limit_ns:
        return x1
    raise GridError(f"no load reached the slew limit {limit_ns} ns within {SLEW_MATCH_SHARE:.1%} in {steps} steps "
                    f"(last {x1:.6g} pF, off by {y1:.4g} ns)")


MAX_ROUNDS = 3               # refinement rounds a grid may take
REFINE_SHARE = 0.5           # a midpoint joins an axis where interpolation misses by more than this share of M5
SPLIT_LEVELS = 3             # halvings of one interval in one round
M5_SHARE, M5_FLOOR_NS = 0.05, 0.002
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DEFAULT = "(default)"        # the group without `when`: each entry from the slowest state


def m5_bound_ns(direct_ns):
    return max(M5_SHARE * abs(direct_ns), M5_FLOOR_NS)


def slowest(points):
    """One entry of the group without `when` from each state's point there, in state-name order: per
    edge, the slowest state's delay with that state's slew (and its supply figures)."""
    merged = {}
    for edge in ("rise", "fall"):
        # sorted names break exact ties the same way every run
        key = max(sorted(points), key=lambda name: points[name][f"cell_{edge}"])
        for name, value in points[key].items():
            if edge in name.split("_"):
                merged[name] = value
    return merged


def split_points(low, high, share, level=1):
    """The midpoint of (low, high), and the midpoints of its halves too while the miss, falling with
    the square of the interval, would still pass REFINE_SHARE there: a quarter of it a halving, at
    most SPLIT_LEVELS halvings."""
    middle = (low + high) / 2
    if level >= SPLIT_LEVELS or share / 4 ** level <= REFINE_SHARE:
        return [middle]
    return split_points(low, middle, share, level + 1) + [middle] + split_points(middle, high, share, level + 1)


class ArcGrid:
    """The shared grid of one arc's states: its base axes, then up to MAX_ROUNDS of refinement and
    one round that only checks what the last of them made.

    requests() names the (slew, load) points each state still needs; advance() takes them. The
    first request is the whole base grid; each later one, the grid points not measured yet and the
    midpoints of the intervals not checked yet (every slew interval at every load, every load
    interval at every slew) and the centres of their cells. A slew or load midpoint joins its axis
    where bilinear interpolation, on any table of any state or of the group without `when`, misses
    the direct value by more than REFINE_SHARE of the M5 bound, with the midpoints of its halves
    where the miss is large (split_points). A centre that misses where neither of its edge midpoints
    did brings both.
    """

    def __init__(self, name, states, slews_ns, loads_pf, rounds=MAX_ROUNDS):
        if not states:
            raise GridError(f"{name}: an arc with no states")
        self.name, self.states = name, sorted(states)
        self.slews, self.loads = sorted(slews_ns), sorted(loads_pf)
        self.rounds = rounds
        self.points = {state: {} for state in self.states}
        self.checked_slews, self.checked_loads = set(), set()
        self.log = []
        self.round = 0
        self.done = False
        self._candidates = None

    def requests(self):
        """{state: [(slew, load), ...]} still to measure; empty once the grid is final."""
        if self.done:
            return {}
        wanted = [(s, c) for s in self.slews for c in self.loads]
        if self.round > 0:
            self._candidates = self.candidates()
            wanted += [p for _, p, _ in self._candidates]
        missing = {state: sorted({p for p in wanted if p not in self.points[state]}) for state in self.states}
        return {state: points for state, points in missing.items() if points}

    def candidates(self):
        """(kind, point, (slew interval, load interval)) of this round, in a fixed order."""
        found = []
        new_slews = [(a, b) for a, b in zip(self.slews, self.slews[1:]) if (a, b) not in self.checked_slews]
        new_loads = [(a, b) for a, b in zip(self.loads, self.loads[1:]) if (a, b) not in self.checked_loads]
        for a, b in new_slews:
            for c in self.loads:
                found.append(("slew", ((a + b) / 2, c), ((a, b), None)))
        for a, b in new_loads:
            for s in self.slews:
                found.append(("load", (s, (a + b) / 2), (None, (a, b))))
        for a, b in zip(self.slews, self.slews[1:]):
            for c, d in zip(self.loads, self.loads[1:]):
                if (a, b) in new_slews or (c, d) in new_loads:
                    found.append(("centre", ((a + b) / 2, (c + d) / 2), ((a, b), (c, d))))
        return found

    def advance(self, measured):
        """Take {state: {(slew, load): point}}; decide this round. A missing point raises."""
        for state, got in measured.items():
            if state not in self.points:
                raise GridError(f"{self.name}: a result for {state!r}, which is not a state of this arc")
            self.points[state].update(got)
        if self.round == 0:
            self._need([(s, c) for s in self.slews for c in self.loads])
            self.round = 1
            self.done = self.rounds == 0
            return
        self._need([(s, c) for s in self.slews for c in self.loads] + [p for _, p, _ in self._candidates])
        checking = self.round > self.rounds
        add_slews, add_loads, worst, misses = set(), set(), 0.0, []
        # centres come last in the candidates, so a centre sees what its edges added
        for kind, point, (slew_gap, load_gap) in self._candidates:
            share, where = self.miss_share(point)
            worst = max(worst, share)
            if share <= REFINE_SHARE:
                continue
            misses.append({"kind": kind, "slew_ns": point[0], "load_pf": point[1], "share": share, **where})
            if checking or (kind == "centre" and (point[0] in add_slews or point[1] in add_loads)):
                continue
            if kind in ("slew", "centre"):
                add_slews.update(split_points(*slew_gap, share))
            if kind in ("load", "centre"):
                add_loads.update(split_points(*load_gap, share))
        self.checked_slews |= set(zip(self.slews, self.slews[1:]))
        self.checked_loads |= set(zip(self.loads, self.loads[1:]))
        self.log.append({"round": self.round, "check": checking, "checked": len(self._candidates),
                         "worst_share": worst, "slews_added": sorted(add_slews), "loads_added": sorted(add_loads),
                         "misses": sorted(misses, key=lambda m: -m["share"])})
        self.slews = sorted(set(self.slews) | add_slews)
        self.loads = sorted(set(self.loads) | add_loads)
        self.round += 1
        # after the last round that adds points, one more checks the intervals it made
        if checking or not (add_slews or add_loads):
            self.done = True

    @property
    def converged(self):
        """True when the last round found no midpoint missing, so every interval was checked and met."""
        return bool(self.log) and self.log[-1]["worst_share"] <= REFINE_SHARE

    def _need(self, wanted):
        for state in self.states:
            missing = [p for p in wanted if p not in self.points[state]]
            if missing:
                raise GridError(f"{self.name} {state}: no result at {len(missing)} points, first {missing[0]}")

    def point(self, state, at):
        if state == DEFAULT:
            return slowest({name: self.points[name][at] for name in self.states})
        return self.points[state][at]

    def tables(self, state, names=TIMING):
        """{table: [[value at slew i, load j]]} on the current axes (state DEFAULT merges the states)."""
        return {name: [[self.point(state, (s, c))[name] for c in self.loads] for s in self.slews]
                for name in names}

    def miss_share(self, at):
        """The largest interpolation miss at one point, as a share of the M5 bound, over the states,
        the group without `when` and the four tables; and where it lies."""
        worst, where = 0.0, {}
        for state in self.states + ([DEFAULT] if len(self.states) > 1 else []):
            direct = self.point(state, at)
            tables = self.tables(state)
            for name in TIMING:
                interpolated = Table(self.slews, self.loads, tables[name]).lookup(*at)
                share = abs(interpolated - direct[name]) / m5_bound_ns(direct[name])
                if share > worst:
                    worst, where = share, {"state": state, "table": name, "table_ns": interpolated,
                                           "direct_ns": direct[name]}
        return worst, where
