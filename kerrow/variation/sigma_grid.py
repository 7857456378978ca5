from kerrow.liberty.table import Table
from kerrow.variation.sigma_proof import bound_ns

MAX_ROUNDS = 3               # rounds that may add points to a sigma axis
REFINE_SHARE = 0.5           # a midpoint joins where the interpolated sigma misses by more than this share of M6
KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}
DEFAULT = None               # the group without `when`: each entry from the slowest state


class SigmaGridError(RuntimeError):
    pass


def midpoint(low, high, axis):
    """The point of axis strictly inside (low, high) that lies nearest their middle, or None."""
    inside = [value for value in axis if low < value < high]
    if not inside:
        return None
    middle = (low + high) / 2
    return min(inside, key=lambda value: (abs(value - middle), value))


class SigmaGrid:
    """The sigma axes of one arc's states, per kind of table (delay, transition), refined on the
    arc's own NLDM axes.

    Every round checks the reference run's sigma at the midpoints of the intervals not checked yet
    (every slew interval at every load, every load interval at every slew, and the centres of their
    cells), each midpoint the NLDM axis point nearest the middle of its interval. Where the library
    run's table, interpolated there, misses the reference by more than REFINE_SHARE of the M6 bound
    on any state's table of that kind, or on the group without `when`, the midpoint joins the kind's
    axis. After `rounds` rounds that add points, one more only checks the intervals they made. An
    interval with no NLDM point inside is final.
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
        self.axes = {kind: (list(slews), list(loads)) for kind in KINDS}
        self.checked = {kind: (set(), set()) for kind in KINDS}
        self.done = {kind: False for kind in KINDS}
        self.log = {kind: [] for kind in KINDS}
        self.round = 1

    @property
    def finished(self):
        return all(self.done.values())

    def grid_points(self):
        """Every (slew, load) of either kind's table."""
        return sorted({(s, c) for slews, loads in self.axes.values() for s in slews for c in loads})

    def candidates(self, kind):
        """(what, (slew, load), (slew interval, load interval)) to check this round, in a fixed order."""
        if self.done[kind]:
            return []
        slews, loads = self.axes[kind]
        checked_slews, checked_loads = self.checked[kind]
        new_slews = [gap for gap in zip(slews, slews[1:]) if gap not in checked_slews]
        new_loads = [gap for gap in zip(loads, loads[1:]) if gap not in checked_loads]
        found = []
        for gap in new_slews:
            middle = midpoint(*gap, self.nldm[0])
            if middle is not None:
                found += [("slew", (middle, c), (gap, None)) for c in loads]
        for gap in new_loads:
            middle = midpoint(*gap, self.nldm[1])
            if middle is not None:
                found += [("load", (s, middle), (None, gap)) for s in slews]
        for slew_gap in zip(slews, slews[1:]):
            for load_gap in zip(loads, loads[1:]):
                if slew_gap not in new_slews and load_gap not in new_loads:
                    continue
                middle = (midpoint(*slew_gap, self.nldm[0]), midpoint(*load_gap, self.nldm[1]))
                if None not in middle:
                    found.append(("centre", middle, (slew_gap, load_gap)))
        return found

    def check_points(self):
        """The points the reference run measures for this round, over both kinds."""
        return sorted({point for kind in KINDS for _, point, _ in self.candidates(kind)})

    def advance(self, library, reference):
        """Decide this round. library(state, table, point) is the library run's sigma (ns) at a point
        of the axes, reference(state, table, point) the reference run's at a midpoint; state DEFAULT
        is the group without `when`."""
        checking = self.round > self.rounds
        for kind in KINDS:
            if self.done[kind]:
                continue
            found = self.candidates(kind)
            tables = self.tables(kind, library)
            add_slews, add_loads, worst, misses = set(), set(), 0.0, []
            # centres come last, so a centre sees what its edges added
            for what, point, (slew_gap, load_gap) in found:
                share, where = self.miss_share(kind, point, tables, reference)
                worst = max(worst, share)
                if share <= REFINE_SHARE:
                    continue
                misses.append({"kind": what, "slew_ns": point[0], "load_pf": point[1], "share": share, **where})
                if checking or (what == "centre" and (point[0] in add_slews or point[1] in add_loads)):
                    continue
                if what in ("slew", "centre"):
                    add_slews.add(point[0])
                if what in ("load", "centre"):
                    add_loads.add(point[1])
            slews, loads = self.axes[kind]
            self.checked[kind][0].update(zip(slews, slews[1:]))
            self.checked[kind][1].update(zip(loads, loads[1:]))
            self.log[kind].append({"round": self.round, "check": checking, "checked": len(found),
                                   "worst_share": worst, "slews_added": sorted(add_slews),
                                   "loads_added": sorted(add_loads),
                                   "misses": sorted(misses, key=lambda m: -m["share"])})
            self.axes[kind] = (sorted(set(slews) | add_slews), sorted(set(loads) | add_loads))
            if checking or not (add_slews or add_loads):
                self.done[kind] = True
        self.round += 1

    def tables(self, kind, library):
        """{(state, table): Table} of the library run's sigma on the kind's current axes."""
        slews, loads = self.axes[kind]
        return {(state, table): Table(slews, loads, [[library(state, table, (s, c)) for c in loads] for s in slews])
                for state in self.states for table in KINDS[kind]}

    def miss_share(self, kind, point, tables, reference):
        """The largest interpolation miss at one point as a share of the M6 bound, over the states
        and the kind's two tables, and where it lies."""
        worst, where = 0.0, {}
        for state in self.states:
            for table in KINDS[kind]:
                interpolated = tables[(state, table)].lookup(*point)
                direct = reference(state, table, point)
                share = abs(interpolated - direct) / bound_ns(direct)
                if share > worst:
                    worst, where = share, {"state": state, "table": table, "table_ns": interpolated,
                                           "reference_ns": direct}
        return worst, where

    def record(self):
        return {"arc": self.name, "states": self.states, "rounds": self.round - 1,
                "axes": {kind: [list(slews), list(loads)] for kind, (slews, loads) in self.axes.items()},
                "log": self.log}
