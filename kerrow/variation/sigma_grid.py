from kerrow.liberty.table import Table
from kerrow.liberty.writer import NUMBER
from kerrow.variation.sigma_proof import bound_ns

MAX_ROUNDS = 6               # rounds that may add points to a sigma axis
REFINE_SHARE = 0.5           # a point joins where the interpolated sigma misses by more than this share of M6
KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}
DEFAULT = None               # the group without `when`: each entry from the slowest state
TWIN_SHARE = 1e-6            # a new NLDM point this near an old one is the old one printed again


class SigmaGridError(RuntimeError):
    pass


def midpoint(low, high, axis):
    """The point of axis strictly inside (low, high) that lies nearest their middle, or None."""
    inside = [value for value in axis if low < value < high]
    if not inside:
        return None
    middle = (low + high) / 2
    return min(inside, key=lambda value: (abs(value - middle), value))


def final_middle(gap, nldm_middle):
    """A final cell's centre along one axis: the middle of an interval with no NLDM point inside, as
    the file will print it so that CI's nominal axes hold the same value; the NLDM point nearest the
    middle where the interval holds one, so that no axis gains a second copy of a point."""
    if nldm_middle is not None:
        return nldm_middle
    return float(NUMBER % (sum(gap) / 2))


def intervals(axis):
    return list(zip(axis, axis[1:]))


def on_axes(point, axes):
    return point[0] in axes[0] and point[1] in axes[1]


def miss_share(states, tables, point, reference, names):
    """The largest interpolation miss at one point as a share of the M6 bound, over the states and
    the tables `names`, and where it lies. tables maps (state, table) to the library run's Table."""
    worst, where = 0.0, {}
    for state in states:
        for table in names:
            interpolated = tables[(state, table)].lookup(*point)
            direct = reference(state, table, point)
            share = abs(interpolated - direct) / bound_ns(direct)
            if share > worst:
                worst, where = share, {"state": state, "table": table, "table_ns": interpolated,
                                       "reference_ns": direct}
    return worst, where


class SigmaGrid:
    """The sigma axes of one arc's states, per kind of table (delay, transition), refined on the
    arc's NLDM axes against the reference run.

    The reference run measures every grid point of either kind and, each round, the midpoints of the
    intervals not split yet (every slew interval at every load, every load interval at every slew,
    and the centres of their cells), each the NLDM axis point nearest the middle of its interval.
    Where an interval's NLDM axis holds no point inside, the cells it bounds are final, and the
    reference run measures their centres, the arithmetic middle of both intervals.

    A grid on the axes of a committed library (committed()) starts with every interval split and
    holds only the kinds that library writes: the reference run measures the base points and the
    centres of final cells, and only a centre can add points.

    Each round judges each kind's current table at every point the reference run has measured off
    that kind's axes so far. Where the library run's table, interpolated there, misses the reference
    by more than REFINE_SHARE of the M6 bound on any state's table of that kind, or on the group
    without `when`, the point's coordinates that are not on the kind's axes join them, and those
    not on the NLDM axes join these as well (nldm_added). After `rounds` rounds that add points, one
    more only judges. The grid is final after a round that adds nothing.
    """

    def __init__(self, name, states, base_axes, nldm_axes, rounds=MAX_ROUNDS):
        if not states:
            raise SigmaGridError(f"{name}: an arc with no states")
        slews, loads = (sorted(axis) for axis in base_axes)
        self.nldm = tuple(sorted(axis) for axis in nldm_axes)
        missing = [v for v in slews if v not in self.nldm[0]] + [v for v in loads if v not in self.nldm[1]]
        if missing:
            raise SigmaGridError(f"{name}: the sigma axes hold {missing[0]:g}, which is not on the arc's NLDM axes")
        self.name, self.states, self.rounds = name, list(states), rounds
        self.kinds = list(KINDS)
        self.axes = {kind: (list(slews), list(loads)) for kind in KINDS}
        self.split = {kind: (set(), set()) for kind in KINDS}
        self.base = None             # the grid points the reference run measures; None: all of them
        self.measured = {}           # point: what it was measured as, first time
        self.log = {kind: [] for kind in KINDS}
        self.nldm_added = []         # per round: {"round", "slews", "loads"}
        self.round = 1
        self.finished = False

    @classmethod
    def committed(cls, name, states, axes, base_axes, nldm_axes, rounds=MAX_ROUNDS):
        """A grid on the sigma axes a committed library writes, {kind: (slews, loads)} of the kinds it
        holds, each holding the base axes. Of its grid points, the reference run measures the base
        points only."""
        if not axes or set(axes) - set(KINDS):
            raise SigmaGridError(f"{name}: committed kinds {sorted(axes)!r} are not among {', '.join(KINDS)}")
        g = cls(name, states, base_axes, nldm_axes, rounds)
        for kind, (slews, loads) in axes.items():
            slews, loads = sorted(slews), sorted(loads)
            off = [v for v in slews if v not in g.nldm[0]] + [v for v in loads if v not in g.nldm[1]]
            if off:
                raise SigmaGridError(f"{name}: the committed {kind} axes hold {off[0]:g}, which is not on the "
                                     f"arc's NLDM axes")
            lacking = [v for v in base_axes[0] if v not in slews] + [v for v in base_axes[1] if v not in loads]
            if lacking:
                raise SigmaGridError(f"{name}: the committed {kind} axes lack the base point {lacking[0]:g}")
            g.axes[kind] = (slews, loads)
            g.split[kind] = (set(intervals(slews)), set(intervals(loads)))
        g.kinds = [kind for kind in KINDS if kind in axes]
        g.axes = {kind: g.axes[kind] for kind in g.kinds}
        g.split = {kind: g.split[kind] for kind in g.kinds}
        g.log = {kind: [] for kind in g.kinds}
        g.base = sorted((s, c) for s in base_axes[0] for c in base_axes[1])
        return g

    def grid_points(self):
        """Every (slew, load) of either kind's table."""
        return sorted({(s, c) for slews, loads in self.axes.values() for s in slews for c in loads})

    def reference_grid(self):
        """The grid points the reference run measures: every one, or on committed axes the base points."""
        return self.grid_points() if self.base is None else list(self.base)

    def candidates(self, kind):
        """(what, (slew, load)) that the reference run measures for one kind this round, in a fixed
        order: slew and load midpoints, the centres of the cells they split, then final centres."""
        if self.finished:
            return []
        slews, loads = self.axes[kind]
        split_slews, split_loads = self.split[kind]
        new_slews = [gap for gap in intervals(slews) if gap not in split_slews]
        new_loads = [gap for gap in intervals(loads) if gap not in split_loads]
        found = []
        for gap in new_slews:
            middle = midpoint(*gap, self.nldm[0])
            if middle is not None:
                found += [("slew", (middle, c)) for c in loads]
        for gap in new_loads:
            middle = midpoint(*gap, self.nldm[1])
            if middle is not None:
                found += [("load", (s, middle)) for s in slews]
        for slew_gap in intervals(slews):
            for load_gap in intervals(loads):
                if slew_gap not in new_slews and load_gap not in new_loads:
                    continue
                middle = (midpoint(*slew_gap, self.nldm[0]), midpoint(*load_gap, self.nldm[1]))
                if None not in middle:
                    found.append(("centre", middle))
        for slew_gap in intervals(slews):
            for load_gap in intervals(loads):
                middle = (midpoint(*slew_gap, self.nldm[0]), midpoint(*load_gap, self.nldm[1]))
                if None in middle:
                    found.append(("final", (final_middle(slew_gap, middle[0]), final_middle(load_gap, middle[1]))))
        return found

    def check_points(self):
        """The points the reference run measures this round besides the grid, over both kinds."""
        return sorted({point for kind in self.kinds for _, point in self.candidates(kind)} - set(self.measured))

    def reference_points(self):
        return sorted(set(self.reference_grid()) | set(self.check_points()))

    def advance(self, library, reference):
        """Decide this round. library(state, table, point) is the library run's sigma (ns) at a point
        of the axes, reference(state, table, point) the reference run's at a point it measured;
        state DEFAULT is the group without `when`."""
        checking = self.round > self.rounds
        for point in self.reference_grid():
            self.measured.setdefault(point, "grid")
        for kind in self.kinds:
            for what, point in self.candidates(kind):
                self.measured.setdefault(point, what)
        added = {}
        for kind in self.kinds:
            slews, loads = self.axes[kind]
            tables = self.tables(kind, library)
            add_slews, add_loads, worst, misses, judged = set(), set(), 0.0, [], 0
            for point in sorted(self.measured):
                if on_axes(point, self.axes[kind]):
                    continue
                judged += 1
                share, where = miss_share(self.states, tables, point, reference, KINDS[kind])
                worst = max(worst, share)
                if share <= REFINE_SHARE:
                    continue
                misses.append({"kind": self.measured[point], "slew_ns": point[0], "load_pf": point[1],
                               "share": share, **where})
                if checking:
                    continue
                if point[0] not in slews:
                    add_slews.add(point[0])
                if point[1] not in loads:
                    add_loads.add(point[1])
            self.split[kind][0].update(intervals(slews))
            self.split[kind][1].update(intervals(loads))
            self.log[kind].append({"round": self.round, "check": checking, "judged": judged,
                                   "final_centres": sum(1 for what in self.measured.values() if what == "final"),
                                   "worst_share": worst, "slews_added": sorted(add_slews),
                                   "loads_added": sorted(add_loads),
                                   "misses": sorted(misses, key=lambda m: -m["share"])})
            self.axes[kind] = (sorted(set(slews) | add_slews), sorted(set(loads) | add_loads))
            added[kind] = add_slews or add_loads
        # coordinates off the NLDM axes join them too, so that every sigma point has a nominal value
        new_slews = sorted({s for slews, _ in self.axes.values() for s in slews} - set(self.nldm[0]))
        new_loads = sorted({c for _, loads in self.axes.values() for c in loads} - set(self.nldm[1]))
        for new, axis in ((new_slews, self.nldm[0]), (new_loads, self.nldm[1])):
            twin = [(v, a) for v in new for a in axis if abs(v - a) <= TWIN_SHARE * abs(a)]
            if twin:
                raise SigmaGridError(f"{self.name}: {twin[0][0]!r} would join the NLDM axis beside {twin[0][1]!r}")
        if new_slews or new_loads:
            self.nldm = (sorted(self.nldm[0] + new_slews), sorted(self.nldm[1] + new_loads))
            self.nldm_added.append({"round": self.round, "slews": new_slews, "loads": new_loads})
        self.round += 1
        if checking or not any(added.values()):
            self.finished = True

    def tables(self, kind, library):
        """{(state, table): Table} of the library run's sigma on the kind's current axes."""
        slews, loads = self.axes[kind]
        return {(state, table): Table(slews, loads, [[library(state, table, (s, c)) for c in loads] for s in slews])
                for state in self.states for table in KINDS[kind]}

    def last_worst(self, kind):
        """The last round's worst miss of one kind as a share of the M6 bound."""
        return self.log[kind][-1]["worst_share"] if self.log[kind] else None

    def record(self):
        return {"arc": self.name, "states": self.states, "rounds": self.round - 1,
                "axes": {kind: [list(slews), list(loads)] for kind, (slews, loads) in self.axes.items()},
                "nldm_axes": [list(self.nldm[0]), list(self.nldm[1])], "nldm_added": self.nldm_added,
                "log": self.log}
