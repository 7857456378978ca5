import json
import math
from dataclasses import dataclass
from pathlib import Path

from kerrow import kit
from kerrow.liberty import reader
from kerrow.liberty.table import Table
from kerrow.studies import stage_design
from kerrow.studies.stage_design import EDGES

CHAIN_PATH = "req_rise_done"
LAUNCH_PORT = "c0"
# the sigma file's points are written from the same decimal axes as the library's
POINT_REL_TOL = 1e-9


class WalkError(ValueError):
    """A library, sigma file or path value the walk cannot use: missing, garbled or without a table
    that a timed arc needs."""


@dataclass(frozen=True)
class Library:
    path: Path
    tables: dict            # cell -> {(pin, related_pin, timing_sense, when, kind): Table}
    capacitances: dict      # cell -> {pin: {capacitance, rise_capacitance, fall_capacitance}}


@dataclass(frozen=True)
class ArcTiming:
    instance: str
    cell: str
    related_pin: str
    pin: str
    when: str | None
    in_edge: str
    out_edge: str
    slew_in_ns: float
    load_pf: float
    delay_ns: float
    slew_out_ns: float
    delay_slope: float          # d cell_<out_edge> / d input slew
    transition_slope: float     # d <out_edge>_transition / d input slew
    downstream: float           # G, the rest of the path's delay per ns of this arc's output slew
    sigma_delay_ns: float | None
    sigma_slew_ns: float | None
    rho: float | None


@dataclass(frozen=True)
class PathTiming:
    name: str
    arcs: tuple
    mean_ns: float
    plain_sigma_ns: float | None
    sigma_ns: float | None


@dataclass(frozen=True)
class PathGroups:
    long_ns: dict           # launch edge -> D_long
    long_path: dict
    short_ns: dict          # launch edge -> D_short
    short_path: dict
    chain_ns: float


def read_library(lib_path, cells=stage_design.CELLS):
    """Every timing table and input pin capacitance of the cells (short names) in a Liberty file."""
    path = Path(lib_path)
    tables, capacitances = {}, {}
    for cell in cells:
        try:
            tables[cell] = reader.read_tables(path, kit.full_name(cell))
            capacitances[cell] = reader.pin_capacitances(path, kit.full_name(cell))
        except OSError as error:
            raise WalkError(f"{path}: cannot read the library ({error.strerror or error})") from None
        except UnicodeDecodeError:
            raise WalkError(f"{path}: not a text file") from None
        except reader.LibertyReadError as error:
            raise WalkError(str(error)) from None
    return Library(path, tables, capacitances)


def group_name(arc):
    return f"{arc.cell} {arc.related_pin}->{arc.pin} when {arc.when or '(none)'}"


def arc_table(library, arc, kind):
    key = (arc.pin, arc.related_pin, arc.timing_sense, arc.when, kind)
    table = library.tables.get(arc.cell, {}).get(key)
    if table is None:
        raise WalkError(f"{library.path}: {group_name(arc)} ({arc.timing_sense}) has no {kind}")
    return table


def load_pf(library, netlist, net, edge):
    """The net's load on that edge: each input pin's <edge>_capacitance, as OpenSTA sums them; an output
    port adds nothing."""
    total = 0.0
    for instance, cell, pin in netlist.loads(net):
        found = library.capacitances.get(cell, {}).get(pin)
        if found is None:
            raise WalkError(f"{library.path}: no capacitance for {cell} pin {pin} ({instance} on {net})")
        total += found[f"{edge}_capacitance"]
    return total


def downstream_sensitivities(delay_slopes, transition_slopes):
    """G_k for each arc: G of the last is 0, G_k = g_{k+1} + h_{k+1} G_{k+1}."""
    found = [0.0] * len(delay_slopes)
    for k in range(len(delay_slopes) - 2, -1, -1):
        found[k] = delay_slopes[k + 1] + transition_slopes[k + 1] * found[k + 1]
    return found


def merged_transition(library, arc, slew_ns, load):
    """The greatest <out_edge>_transition over every group of the arc's pins and sense, each `when`
    and the group without. OpenSTA 3.1 sets a pin's slew so, even from groups whose `when` the
    constants make false: their delays are disabled, their slews are not."""
    kind = f"{arc.out_edge}_transition"
    found = [table.lookup(slew_ns, load) for (pin, related, sense, _, k), table in library.tables.get(arc.cell, {}).items()
             if (pin, related, sense, k) == (arc.pin, arc.related_pin, arc.timing_sense, kind)]
    if not found:
        raise WalkError(f"{library.path}: {group_name(arc)} ({arc.timing_sense}) has no {kind}")
    return max(found)


def walk(path, netlist, library, launch_slew_ns, sigma=True, rho=None, merged_slews=False):
    """One TimedPath through the library's tables, each arc at its input slew and load.

    The first arc takes the launch slew and each later one the output transition of the arc before:
    its own state's, or with merged_slews the greatest of the arc's groups, as OpenSTA takes it.
    With sigma, plain_sigma_ns is the root-sum-square of the arcs' ocv_sigma_cell (OpenSTA's POCV) and
    sigma_ns adds the output slew variation each arc hands on, linearised through the downstream
    sensitivity G. rho(arc, slew_ns, load_pf) gives the correlation of an arc's delay and output
    transition; with rho None it is taken as 0. The last arc hands nothing on and needs no transition
    sigma or rho. Without sigma only the means are found.
    """
    if not path.arcs:
        raise WalkError(f"path {path.name} has no arcs")
    if isinstance(launch_slew_ns, bool) or not (isinstance(launch_slew_ns, (int, float))
                                                 and math.isfinite(launch_slew_ns) and launch_slew_ns > 0):
        raise WalkError(f"launch slew {launch_slew_ns!r} ns is not a positive number")

    # means, each arc at its point
    points, slew_ns = [], float(launch_slew_ns)
    for arc in path.arcs:
        load = load_pf(library, netlist, arc.out_net, arc.out_edge)
        delay = arc_table(library, arc, f"cell_{arc.out_edge}")
        transition = arc_table(library, arc, f"{arc.out_edge}_transition")
        slew_out_ns = merged_transition(library, arc, slew_ns, load) if merged_slews else transition.lookup(slew_ns, load)
        points.append((arc, slew_ns, load, delay.lookup(slew_ns, load), slew_out_ns,
                       delay.slope(slew_ns, load), transition.slope(slew_ns, load)))
        slew_ns = slew_out_ns
    downstream = downstream_sensitivities([p[5] for p in points], [p[6] for p in points])

    # sigmas of each arc at its point
    arcs, variance, plain_variance = [], 0.0, 0.0
    for k, (arc, slew_in, load, delay_ns, slew_out, g, h) in enumerate(points):
        sd = ss = correlation = None
        if sigma:
            sd = arc_table(library, arc, f"ocv_sigma_cell_{arc.out_edge}").lookup(slew_in, load)
            plain_variance += sd ** 2
            variance += sd ** 2
            if k < len(points) - 1:
                ss = arc_table(library, arc, f"ocv_sigma_{arc.out_edge}_transition").lookup(slew_in, load)
                correlation = 0.0 if rho is None else checked_rho(rho(arc, slew_in, load), arc)
                G = downstream[k]
                variance += G ** 2 * ss ** 2 + 2 * correlation * G * sd * ss
        arcs.append(ArcTiming(arc.instance, arc.cell, arc.related_pin, arc.pin, arc.when, arc.in_edge,
                              arc.out_edge, slew_in, load, delay_ns, slew_out, g, h, downstream[k], sd, ss,
                              correlation))

    mean_ns = sum(a.delay_ns for a in arcs)
    if not sigma:
        return PathTiming(path.name, tuple(arcs), mean_ns, None, None)
    return PathTiming(path.name, tuple(arcs), mean_ns, math.sqrt(plain_variance), math.sqrt(variance))


def checked_rho(value, arc):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and -1 <= value <= 1):
        raise WalkError(f"{group_name(arc)}: rho {value!r} is not a correlation")
    return float(value)


@dataclass(frozen=True)
class Correlations:
    """rho between each group's delay and output transition on one edge, from the sigma step's
    regression slopes, as a Table on the group's ocv_sigma_cell axes."""
    path: Path
    tables: dict            # (cell, pin, related_pin, timing_sense, when, edge) -> Table

    def __call__(self, arc, slew_ns, load_pf):
        key = (arc.cell, arc.pin, arc.related_pin, arc.timing_sense, arc.when, arc.out_edge)
        if key not in self.tables:
            raise WalkError(f"{self.path}: no rho for {group_name(arc)} {arc.out_edge}")
        return min(1.0, max(-1.0, self.tables[key].lookup(slew_ns, load_pf)))


def correlations(sigma_json_path, library):
    """rho of every group of the library that carries both ocv_sigma_cell_<edge> and
    ocv_sigma_<edge>_transition, at each point of the ocv_sigma_cell axes:
    rho = sum_j b_dj b_sj sigma_j^2 / (sigma_d sigma_s), from the library run's cell_<edge> and
    <edge>_transition estimates. Only the regression's explained covariance is in the file, so the
    residuals are taken as uncorrelated."""
    path = Path(sigma_json_path)
    try:
        data = json.loads(path.read_text())
        entries = {}
        for e in data["entries"]:
            key = (kit.short_name(e["cell"]), e["pin"], e["related_pin"], e["timing_sense"], e["when"], e["table"])
            entries.setdefault(key, []).append(e)
        devices = {kit.short_name(name): members for name, members in data["devices"].items()}
    except OSError as error:
        raise WalkError(f"{path}: cannot read the sigma file ({error.strerror or error})") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise WalkError(f"{path}: garbled sigma file ({error!r})") from None

    tables = {}
    for cell, cell_tables in library.tables.items():
        for (pin, related, sense, when, kind), sigma_table in cell_tables.items():
            edge = kind.removeprefix("ocv_sigma_cell_")
            if edge not in EDGES or (pin, related, sense, when, f"ocv_sigma_{edge}_transition") not in cell_tables:
                continue
            group = (cell, pin, related, sense, when)
            sigma_v = device_sigmas_v(path, devices, cell)
            values = [[point_rho(path, entries, group, edge, slew, load, sigma_v) for load in sigma_table.index_2]
                      for slew in sigma_table.index_1]
            tables[group + (edge,)] = Table(sigma_table.index_1, sigma_table.index_2, values)
    if not tables:
        raise WalkError(f"{library.path}: no group carries both ocv_sigma_cell and ocv_sigma_transition tables")
    return Correlations(path, tables)


def device_sigmas_v(path, devices, cell):
    if cell not in devices:
        raise WalkError(f"{path}: no devices for {cell}")
    try:
        return [finite(d["sigma_v"], f"{cell} {d['name']} sigma_v", path) for d in devices[cell]]
    except (KeyError, TypeError) as error:
        raise WalkError(f"{path}: garbled devices of {cell} ({error!r})") from None


def point_rho(path, entries, group, edge, slew_ns, load_pf, sigma_v):
    cell, pin, related, sense, when = group
    where = f"{cell} {related}->{pin} when {when or '(none)'} {edge} at slew {slew_ns:g} ns, load {load_pf:g} pF"
    try:
        estimates = [point_estimate(path, entries, group + (table,), where, slew_ns, load_pf)
                     for table in (f"cell_{edge}", f"{edge}_transition")]
        slopes = [[finite(b, f"{where}: slope", path) for b in e["slopes_ns_per_v"]] for e in estimates]
        sigmas = [finite(e["sigma_ns"], f"{where}: sigma_ns", path) for e in estimates]
    except (KeyError, TypeError) as error:
        raise WalkError(f"{path}: garbled estimate of {where} ({error!r})") from None
    if any(len(b) != len(sigma_v) for b in slopes):
        raise WalkError(f"{path}: {where}: {[len(b) for b in slopes]} slopes for {len(sigma_v)} devices")
    if min(sigmas) <= 0:
        raise WalkError(f"{path}: {where}: sigma {sigmas} ns leaves rho undecided")
    covariance = sum(bd * bs * s ** 2 for bd, bs, s in zip(*slopes, sigma_v))
    return covariance / (sigmas[0] * sigmas[1])


def point_estimate(path, entries, key, where, slew_ns, load_pf):
    found = [e for e in entries.get(key, [])
             if math.isclose(e["slew_ns"], slew_ns, rel_tol=POINT_REL_TOL)
             and math.isclose(e["load_pf"], load_pf, rel_tol=POINT_REL_TOL)]
    if len(found) != 1:
        raise WalkError(f"{path}: {len(found)} {key[-1]} entries for {where}, expected one")
    return found[0]["library"]


def finite(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WalkError(f"{where}: {name} {value!r} is not a finite number")
    return float(value)


def by_edge(values, name):
    missing = [e for e in EDGES if e not in values]
    if missing:
        raise WalkError(f"no {name} delay for the {', '.join(missing)} edge")
    return {e: finite(values[e], f"{e} {name} delay", "margins") for e in EDGES}


def setup_edge(long_by_edge):
    """The launch edge of the slower long path (the greater D_long); a tie gives rise."""
    values = by_edge(long_by_edge, "long path")
    return max(EDGES, key=values.get)


def hold_edge(short_by_edge):
    """The launch edge of the faster short path (the lesser D_short); a tie gives rise."""
    values = by_edge(short_by_edge, "short path")
    return min(EDGES, key=values.get)


def setup_margin_ns(chain_ns, long_ns):
    """The matched chain's delay less the long path's, with no setup time at the capture."""
    return chain_ns - long_ns


def hold_margin_ns(short_ns, cycle_ns, chain_ns):
    """The next launch's short path, one cycle on, less the chain's delay, with no hold time."""
    return short_ns + cycle_ns - chain_ns


def path_groups(values, paths):
    """D_long and D_short of each launch edge over c0's paths and D_chain, from {path name: delay} for
    the paths of stage_design.timed_paths; every path needs a value."""
    found = {}
    for p in paths:
        if p.name not in values:
            raise WalkError(f"no delay for path {p.name}")
        found[p.name] = finite(values[p.name], f"path {p.name} delay", "path groups")
    if CHAIN_PATH not in found:
        raise WalkError(f"no path {CHAIN_PATH} among the timed paths")

    long_ns, long_path, short_ns, short_path = {}, {}, {}, {}
    for edge in EDGES:
        names = [p.name for p in paths if p.start == LAUNCH_PORT and p.start_edge == edge]
        if not names:
            raise WalkError(f"no path launched by {LAUNCH_PORT} {edge}")
        long_path[edge] = max(names, key=found.get)
        short_path[edge] = min(names, key=found.get)
        long_ns[edge] = found[long_path[edge]]
        short_ns[edge] = found[short_path[edge]]
    return PathGroups(long_ns, long_path, short_ns, short_path, found[CHAIN_PATH])
