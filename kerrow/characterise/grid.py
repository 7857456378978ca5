"""Index grids: the load at which an output reaches the library's slew limit (its max_capacitance).

The load axis runs from 0.5 fF to that load (architecture 4.1). Output slew grows almost linearly
with load there, so a secant search on the measured slew converges in a few counted steps.
"""
MAX_SECANT_STEPS = 8
SLEW_MATCH_SHARE = 0.005     # the search stops when the slew is within 0.5% of the limit
FIRST_LOADS_PF = (0.01, 0.1)


class GridError(RuntimeError):
    pass


def slowest_slew_ns(point):
    return max(point["rise_transition"], point["fall_transition"])


def load_at_slew_pf(measure, limit_ns, first_loads_pf=FIRST_LOADS_PF, steps=MAX_SECANT_STEPS):
    """The load at which measure(load_pf) -> slower output slew (ns) equals limit_ns.

    measure returns a point dict (rise_transition, fall_transition in ns). Secant steps on load,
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
