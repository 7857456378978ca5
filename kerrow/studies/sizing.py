import math
from dataclasses import dataclass

# each margin's error budget, as a share of the margin, and the setup margin against D_long
BUDGET_SHARE = 0.05
SETUP_SHARE = 0.25
MAX_CHAIN = 12
CYCLE_STEP_NS = 0.01
MAX_CYCLE_STEPS = 1000


class SizingError(RuntimeError):
    """No chain length or launch cycle meets the budget within its count of steps."""


@dataclass(frozen=True)
class PathError:
    """The signed error terms of one path's library delay against the transistor-level stage, ns:
    table (library against direct single-cell runs at each arc's point), ramp (those runs against
    each arc in the stage) and step (the stage at the product's step against a quarter of it)."""
    table_ns: float
    ramp_ns: float
    step_ns: float

    @property
    def total_ns(self):
        return self.table_ns + self.ramp_ns + self.step_ns


def path_error(library_arcs_ns, direct_arcs_ns, stage_arcs_ns, stage_ns, fine_stage_ns):
    """One path's PathError from its arcs' delays, in path order, and its two stage runs."""
    if not (len(library_arcs_ns) == len(direct_arcs_ns) == len(stage_arcs_ns)) or not library_arcs_ns:
        raise SizingError(f"a path with {len(library_arcs_ns)} library, {len(direct_arcs_ns)} direct and "
                          f"{len(stage_arcs_ns)} in-stage arc delays")
    values = list(library_arcs_ns) + list(direct_arcs_ns) + list(stage_arcs_ns) + [stage_ns, fine_stage_ns]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SizingError(f"a delay that is not a finite number: {values}")
    return PathError(table_ns=sum(library_arcs_ns) - sum(direct_arcs_ns),
                     ramp_ns=sum(direct_arcs_ns) - sum(stage_arcs_ns),
                     step_ns=stage_ns - fine_stage_ns)


def setup_budget(chain_error, long_error, setup_margin_ns):
    """The chain's signed error less the long path's, as a share of MS."""
    if not setup_margin_ns > 0:
        raise SizingError(f"setup margin {setup_margin_ns} ns: the chain is not longer than the long path")
    return (chain_error.total_ns - long_error.total_ns) / setup_margin_ns


def hold_budget(short_error, chain_error, hold_margin_ns):
    """The short path's signed error less the chain's, as a share of MH."""
    if not hold_margin_ns > 0:
        raise SizingError(f"hold margin {hold_margin_ns} ns: the cycle does not cover the chain")
    return (short_error.total_ns - chain_error.total_ns) / hold_margin_ns


def within(budget):
    return budget is not None and abs(budget) <= BUDGET_SHARE


def chain_fits(setup_margin_ns, long_ns, budget):
    """MS at least SETUP_SHARE of D_long and the setup budget within BUDGET_SHARE; a chain no longer
    than the long path has no budget (None) and does not fit."""
    return setup_margin_ns >= SETUP_SHARE * long_ns and within(budget)


def smallest_chain(trial, first=1, count=MAX_CHAIN):
    """The smallest N from first on, at most count of them, for which trial(N) gives (MS, D_long,
    setup budget) that fit; returns N and every trial's record. None fitting fails with the last."""
    records = []
    for n in range(first, first + count):
        margin_ns, long_ns, budget = trial(n)
        fits = chain_fits(margin_ns, long_ns, budget)
        records.append({"chain_stages": n, "setup_margin_ns": margin_ns, "long_ns": long_ns,
                        "setup_budget": budget, "fits": fits})
        if fits:
            return n, records
    last = records[-1]
    budget_text = "none" if last["setup_budget"] is None else f"{last['setup_budget']:+.2%}"
    raise SizingError(f"no chain of {first} to {first + count - 1} maj3_4 fits: at N = {last['chain_stages']} MS is "
                      f"{last['setup_margin_ns'] * 1e3:.1f} ps ({last['setup_margin_ns'] / last['long_ns']:.1%} of "
                      f"D_long) and the setup budget {budget_text}")


def smallest_cycle(short_ns, chain_ns, short_error, chain_error, step_ns=CYCLE_STEP_NS, count=MAX_CYCLE_STEPS):
    """The smallest launch cycle, a whole number of step_ns up to count of them, with a positive hold
    margin and a hold budget within BUDGET_SHARE; returns T_c and its budget. None fitting fails
    with the last budget."""
    budget = None
    for k in range(1, count + 1):
        cycle_ns = round(k * step_ns, 9)
        margin_ns = short_ns + cycle_ns - chain_ns
        if margin_ns <= 0:
            continue
        budget = hold_budget(short_error, chain_error, margin_ns)
        if within(budget):
            return cycle_ns, budget
    raise SizingError(f"no launch cycle up to {count * step_ns:g} ns fits the hold budget; the last was "
                      + ("never positive" if budget is None else f"{budget:+.2%}"))
