import math
import re
import sys
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

from kerrow import corners, jobs, kit
from kerrow.characterise.library import load_view
from kerrow.discovery import boolean
from kerrow.liberty import reader
from kerrow.liberty.header import HeaderError, header_text, text_of
from kerrow.liberty.table import TableError

DECK = Path(__file__).resolve().parent.parent / "decks" / "powerproof.sp"
RUNNER = "kerrow.characterise.power_proof:run_deck"

# bounds, fixed before the first comparison
# the same charge between the same two DC states, by a 100x slower ramp and the mean current over it
CAPACITANCE_BOUND = 1.05
# a held transient at gmin 1e-18 S against op at the library's gmin (1e-15 S moves a21oi_1 by 2.4% at tt)
LEAKAGE_BOUND = 1.10
# bilinear interpolation over the last interval (up to 4% on inv_1 and buf_8 at tt) and the library's
# coarser step, on a rise figure that is a few percent of the load's C*vdd^2
ENERGY_BOUND = 1.15
# what a step of a 25th of the ramp, against a 1000th, moved inv_1's figures by at tt (0.00015 pJ)
ENERGY_FLOOR_PJ = 0.0002
# the writer prints ten digits
MEAN_SHARE = 1e-6

# slow ramp for pin capacitance
CAP_RAMP_NS = 20.0
CAP_HOLD_NS = 5.0
CAP_STEPS = 200

# held states for leakage
LEAK_HOLD_NS = 1000.0
LEAK_STEPS = 100
# At the default gmin (1e-12 S) a reverse-biased drain draws 1.8 pA, more than a whole off state of
# these cells; abstol must sit below the least state's current (about 0.15 fA on a21oi_1).
LEAK_OPTIONS = "gmin=1e-18 abstol=1e-18"
# leakage is the power that the pins at vdd deliver: with the output low, nearly all of a cell's few
# pA comes through the nwell, so primary_power alone would read hundreds of times low
LEAK_PG_TYPES = ("primary_power", "nwell")
LEAK_SETTLED_SHARE = 0.02
LEAK_QUANTUM_A = 5e-18

# both edges for internal power
EDGE_START_NS = 0.5
SETTLE_SLEWS = 20          # wait after each ramp, in default_max_transition
RAMP_STEPS = 200
# at a 200th of the fastest ramps a run of 20 default_max_transition takes over a minute; in scratch
# runs of this deck on lib/ at commit 8c2d355, a 1 ps ceiling moved maj3_4 B's first-point energies by
# under 0.1% at tt, and those of inv_1, maj3_4 and buf_8 by at most 1.5% at ff (inv_1's fall, 0.00005 pJ)
ENERGY_STEP_FLOOR_NS = 0.005
ENERGY_OPTIONS = "reltol=1e-4"
# An output this close to its rail, as a share of vdd, has finished its edge: the charge still to come
# is then worth under a fifth of the energy floor on buf_8's largest load.
SETTLED_SHARE = 1e-5

SLEW_VARIABLES = ("input_transition_time", "input_net_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
POWER_TYPES = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")


class ProofError(ValueError):
    """A Liberty value, group or run that the proof cannot use."""


@dataclass(frozen=True)
class Facts:
    """What the proof needs from the written library's header."""
    corner: object
    ramp_share: float            # full-swing ramp time per unit of Liberty slew
    max_transition_ns: float
    templates: dict              # template name -> (variable_1, variable_2 or None)


@dataclass(frozen=True)
class Bench:
    """One cell's fixed deck parts: its subcircuit, ports and supplies, and the file's functions."""
    cell: str
    subckt: str
    ports: tuple
    pg_pins: dict
    inputs: tuple
    functions: dict              # output -> Liberty function
    corner: object

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def short(self):
        return kit.short_name(self.cell)

    @property
    def power_pin(self):
        return next(name for name, kind in self.pg_pins.items() if kind == "primary_power")


@dataclass
class Check:
    """One compared figure: the file's value, the runs that give the second one, or the problem that
    stopped it."""
    cell: str
    pin: str
    group: str
    figure: str
    unit: str
    bound: float
    floor: float = 0.0
    liberty: float = None
    runs: list = field(default_factory=list)
    second_of: object = None     # results by run name -> second value
    second: float = None
    problem: str = None

    def fail(self, problem):
        self.problem = problem
        return self


@dataclass(frozen=True)
class Run:
    name: str
    deck: str


# the written file

def written_cells(path):
    """Names of the cell groups in a Liberty file, in file order."""
    if not Path(path).is_file():
        raise ProofError(f"{path}: no such Liberty file")
    return re.findall(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)', Path(path).read_text(), re.M)


def read_facts(path, corner):
    """Units, supply, slew thresholds and templates of the written library; any misfit raises."""
    try:
        library = parse_liberty(header_text(path))
    except HeaderError as error:
        raise ProofError(str(error)) from error
    except Exception as error:
        raise ProofError(f"{path}: header does not parse: {error}") from error
    for name, unit in UNITS.items():
        found = text_of(_one(library, name, path))
        if found != unit:
            raise ProofError(f"{path}: {name} is {found}; the proof reads {unit}")
    load_unit = _one(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or [_text(w).lower() for w in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
        raise ProofError(f"{path}: capacitive_load_unit is {load_unit!r}; the proof reads (1, pf)")
    for name, want in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if abs(number(library, name, path) - want) > 1e-9:
            raise ProofError(f"{path}: {name} {number(library, name, path)} is not corner {corner.name}'s {want}")
    lower = [number(library, f"slew_lower_threshold_pct_{e}", path) for e in ("rise", "fall")]
    upper = [number(library, f"slew_upper_threshold_pct_{e}", path) for e in ("rise", "fall")]
    if lower[0] != lower[1] or upper[0] != upper[1] or upper[0] <= lower[0]:
        raise ProofError(f"{path}: slew thresholds {lower} to {upper}: one straight ramp cannot serve both edges")
    derate = number(library, "slew_derate_from_library", path)
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            variables = [group.get_attributes(f"variable_{k}") for k in (1, 2)]
            templates[_text(group.args[0])] = tuple(_text(v[0]) if v else None for v in variables)
    return Facts(corner, derate * 100.0 / (upper[0] - lower[0]), number(library, "default_max_transition", path),
                 templates)


def _text(value):
    return text_of(value).strip().strip('"')


def _one(group, name, where):
    found = group.get_attributes(name)
    if len(found) != 1:
        raise ProofError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def number(group, name, where):
    """A finite number attribute; missing, repeated or garbled raises."""
    value = _one(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProofError(f"{where}: {name} is {_text(value)!r}, not a number")
    return float(value)


def read_cell(path, name):
    """The cell's group, cut out and parsed by the project's reader."""
    try:
        return reader._parse_cell(path, name)
    except reader.LibertyReadError as error:
        raise ProofError(str(error)) from error


def pins_of(group, cell):
    """(pg_pin types, input pin groups, output pin groups), each by name."""
    pg_pins = {_text(g.args[0]): _text(_one(g, "pg_type", f"{cell} pg_pin")) for g in group.get_groups("pg_pin")}
    inputs, outputs = {}, {}
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        direction = _text(_one(pin, "direction", f"{cell} pin {name}"))
        if direction not in ("input", "output"):
            raise ProofError(f"{cell} pin {name}: direction {direction} is not judged here")
        (inputs if direction == "input" else outputs)[name] = pin
    return pg_pins, inputs, outputs


def table(group, facts, where):
    """(Table, slew axis position, load axis position or None) of one power table, by its template."""
    try:
        found = reader._table(group, where)
    except (reader.LibertyReadError, TableError) as error:
        raise ProofError(str(error)) from error
    template = _text(group.args[0]) if group.args else None
    if template not in facts.templates:
        raise ProofError(f"{where}: template {template!r} is not in the library")
    variables = [v for v in facts.templates[template] if v is not None]
    slew = [k for k, v in enumerate(variables) if v in SLEW_VARIABLES]
    load = [k for k, v in enumerate(variables) if v in LOAD_VARIABLES]
    axes = 1 if found.index_2 is None else 2
    if len(variables) != axes or len(slew) != 1 or len(load) != axes - 1:
        raise ProofError(f"{where}: template {template} has variables {variables} for a {axes}-axis table")
    return found, slew[0], (load[0] if load else None)


def last_midpoint(axis, where):
    """The middle of the last interval of an index, where interpolation is farthest from the grid."""
    if len(axis) < 2:
        raise ProofError(f"{where}: an index of one point has no interval to look up between")
    return (axis[-2] + axis[-1]) / 2.0


def first_point(axis, where):
    """The first point of an index: the fastest input and least load, where an edge's energy window
    is shortest."""
    if not axis:
        raise ProofError(f"{where}: an empty index")
    return axis[0]


# states, from the file's own functions

def vectors(names):
    return [dict(zip(names, bits)) for bits in product((0, 1), repeat=len(names))]


def states_of(expression, names, where):
    """The vectors over names in which a Liberty expression holds."""
    try:
        return [v for v in vectors(names) if boolean.evaluate(expression, v)]
    except boolean.BooleanError as error:
        raise ProofError(f"{where}: {error}") from error


def output_after(bench, output, pin, side, level):
    return boolean.evaluate(bench.functions[output], {**side, pin: level})


def switched(bench, pin, side):
    """Outputs that an edge of pin moves, the side inputs at side."""
    return [out for out in bench.functions
            if output_after(bench, out, pin, side, 0) != output_after(bench, out, pin, side, 1)]


def side_states(bench, pin, when, where, fits):
    """The side states in which a group's when holds, each of which must fit; with no when, every
    side state that fits. A group's figure is the mean over them."""
    others = [p for p in bench.inputs if p != pin]
    if when is None:
        found = [side for side in vectors(others) if fits(side)]
        if not found:
            raise ProofError(f"{where}: no side state fits a group without when")
        return found
    found = states_of(when, others, f"{where} when {when}")
    if not found:
        raise ProofError(f"{where}: when {when!r} holds in no side state")
    return found


def state_text(vector):
    return ",".join(f"{pin}={level}" for pin, level in vector.items()) or "-"


# decks

def subckt_of(path, cell):
    """(text, ports) of one .subckt, exactly as the netlist writes it."""
    if not Path(path).is_file():
        raise ProofError(f"{path}: no such netlist")
    found = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t].*?^\.ends\b.*?$", Path(path).read_text(),
                      re.S | re.M | re.I)
    if not found:
        raise ProofError(f"{path}: no .subckt {cell}")
    header = re.match(r"[^\n]*(\n\+[^\n]*)*", found.group(0)).group(0).replace("\n+", " ")
    return found.group(0), tuple(header.split()[2:])


def bench_of(view, group, facts):
    """A cell's fixed deck parts from the netlist it was characterised from and the file's pins."""
    cell = view["cell"]
    subckt, ports = subckt_of(view["file"], cell)
    pg_pins, inputs, outputs = pins_of(group, kit.short_name(cell))
    named = set(pg_pins) | set(inputs) | set(outputs)
    if named != set(ports):
        raise ProofError(f"{cell}: the file's pins {sorted(named)} are not the netlist's ports {sorted(ports)}")
    for kind in pg_pins.values():
        if kind not in POWER_TYPES + GROUND_TYPES:
            raise ProofError(f"{cell}: pg_type {kind} is not judged here")
    if list(pg_pins.values()).count("primary_power") != 1:
        raise ProofError(f"{cell}: expected one primary_power pg_pin, found {pg_pins}")
    functions = {}
    for name, pin in outputs.items():
        functions[name] = _text(_one(pin, "function", f"{cell} pin {name}"))
        states_of(functions[name], list(inputs), f"{cell} pin {name} function")
    return Bench(cell, subckt, ports, pg_pins, tuple(inputs), functions, facts.corner)


def deck_text(bench, title, stimulus, inputs, measures, tmax_ns, tstop_ns, options="reltol=1e-3", loads=None,
              saved=()):
    vdd = bench.vdd
    supplies = [f"V{name} {name} 0 {vdd if kind in POWER_TYPES else 0}" for name, kind in bench.pg_pins.items()]
    sources = [f"V{pin} {pin} 0 {level}" for pin, level in inputs.items()]
    caps = [f"Cload_{pin} {pin} 0 {load_pf:.9g}p" for pin, load_pf in (loads or {}).items()]
    fields = dict(title=title, cell=bench.cell, corner=bench.corner.name, stimulus=stimulus,
                  models="\n".join(kit.model_cards(bench.corner.process)), options=options,
                  temp_c=bench.corner.temp, subckt=bench.subckt.strip(), supplies="\n".join(supplies),
                  inputs="\n".join(sources), loads="\n".join(caps) or "* outputs unloaded",
                  ports=" ".join(bench.ports), saved=" ".join(dict.fromkeys([f"i(V{bench.power_pin})", *saved])),
                  measures="\n".join(measures), tmax_ns=f"{tmax_ns:.6g}", tstop_ns=f"{tstop_ns:.6g}")
    return DECK.read_text().format(**fields)


def held(bench, vector):
    return {pin: bench.vdd if vector[pin] else 0 for pin in vector}


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def capacitance_run(bench, pin, side):
    """The pin ramps up and down over CAP_RAMP_NS each, the side inputs held."""
    vdd, ramp, hold = bench.vdd, CAP_RAMP_NS, CAP_HOLD_NS
    t = [hold, hold + ramp, 2 * hold + ramp, 2 * hold + 2 * ramp]
    sources = {**held(bench, side), pin: _pwl([(0, 0), (t[0], 0), (t[1], vdd), (t[2], vdd), (t[3], 0)])}
    measures = [f".meas tran current_rise avg i(V{pin}) from={t[0]:.6g}n to={t[1]:.6g}n",
                f".meas tran current_fall avg i(V{pin}) from={t[2]:.6g}n to={t[3]:.6g}n"]
    title = f"{bench.short} pin {pin} capacitance, side {state_text(side)}"
    text = deck_text(bench, title, f"{pin} ramps 0 to {vdd} V and back over {ramp:g} ns each; outputs unloaded.",
                     sources, measures, ramp / CAP_STEPS, t[3] + hold, saved=[f"i(V{pin})"])
    return Run(f"{bench.short}/capacitance/{pin}/{state_text(side)}", text)


def capacitance_pf(values, vdd):
    """(rise, fall) in pF: the mean pin current over each ramp over dV/dt.

    A source's current flows into its + node, so the rising ramp reads negative."""
    slope = vdd / (CAP_RAMP_NS * 1e-9)
    rise, fall = -values["current_rise"] / slope * 1e12, values["current_fall"] / slope * 1e12
    if not (rise > 0 and fall > 0):
        raise ProofError(f"pin current of the wrong sign: rise {rise} pF, fall {fall} pF")
    return rise, fall


def leakage_run(bench, vector):
    """Inputs held at the vector from the start; the supply current at the end and halfway."""
    sources = [f"V{name}" for name, kind in bench.pg_pins.items() if kind in LEAK_PG_TYPES]
    measures = []
    for source in sources:
        measures += [f".meas tran end_{source} find i({source}) at={LEAK_HOLD_NS:.6g}n",
                     f".meas tran half_{source} find i({source}) at={LEAK_HOLD_NS / 2:.6g}n"]
    title = f"{bench.short} leakage at {state_text(vector)}"
    text = deck_text(bench, title, f"inputs held at {state_text(vector)} for {LEAK_HOLD_NS:g} ns.",
                     held(bench, vector), measures, LEAK_HOLD_NS / LEAK_STEPS, LEAK_HOLD_NS * (1 + 1 / LEAK_STEPS),
                     options=LEAK_OPTIONS, saved=[f"i({source})" for source in sources])
    return Run(f"{bench.short}/leakage/{state_text(vector)}", text)


def leakage_nw(values, vdd):
    """vdd times the current the counted sources deliver; a source that delivers reads negative."""
    end = -sum(v for name, v in values.items() if name.startswith("end_"))
    half = -sum(v for name, v in values.items() if name.startswith("half_"))
    if abs(end - half) > LEAK_SETTLED_SHARE * abs(end) + LEAK_QUANTUM_A:
        raise ProofError(f"supply current not settled: {half:.4g} A halfway, {end:.4g} A at the end")
    return end * vdd * 1e9


def energy_times(facts, slew_ns):
    """The input ramp, and the start, middle and end of the two windows (ns)."""
    ramp = slew_ns * facts.ramp_share
    window = ramp + SETTLE_SLEWS * facts.max_transition_ns
    return ramp, (EDGE_START_NS, EDGE_START_NS + window, EDGE_START_NS + 2 * window)


def energy_run(bench, facts, pin, side, slew_ns, load_pf, output):
    """pin rises, then falls; supply charge, resting current and output levels over each window."""
    vdd, power = bench.vdd, bench.power_pin
    ramp, (start, middle, end) = energy_times(facts, slew_ns)
    wave = _pwl([(0, 0), (start, 0), (start + ramp, vdd), (middle, vdd), (middle + ramp, 0)])
    measures = []
    for edge, a, b in (("rise", start, middle), ("fall", middle, end)):
        measures += [f".meas tran charge_{edge} integ i(V{power}) from={a:.6g}n to={b:.6g}n",
                     f".meas tran rest_{edge} find i(V{power}) at={b:.6g}n"]
        measures += [f".meas tran level_{out}_{edge} find v({out}) at={b:.6g}n" for out in bench.functions]
    title = f"{bench.short} {pin} edges, side {state_text(side)}, {output or 'no'} load"
    stimulus = (f"{pin} rises and falls over {ramp:.6g} ns (slew {slew_ns:.6g} ns); "
                f"{load_pf:.6g} pF on {output or 'no output'}.")
    # the run stops half a start time after the last window, so that `find ... at=` there has a point
    text = deck_text(bench, title, stimulus, {**held(bench, side), pin: wave}, measures,
                     max(ramp / RAMP_STEPS, ENERGY_STEP_FLOOR_NS), end + EDGE_START_NS, options=ENERGY_OPTIONS,
                     loads={output: load_pf} if output else {}, saved=[f"v({out})" for out in bench.functions])
    name = f"{bench.short}/energy/{pin}/{state_text(side)}/{slew_ns:.6g}ns/{output or '-'}/{load_pf:.6g}pF"
    return Run(name, text)


def window_energy_pj(values, bench, facts, pin, side, slew_ns, edge):
    """Supply energy over the window after the input's edge, less the resting current over it (pJ).

    Each output must sit at the rail that the function gives by the window's end.
    """
    ramp, (start, middle, end) = energy_times(facts, slew_ns)
    span_s = ((middle - start) if edge == "rise" else (end - middle)) * 1e-9
    for out in bench.functions:
        want = bench.vdd * output_after(bench, out, pin, side, 1 if edge == "rise" else 0)
        level = values[f"level_{out.lower()}_{edge}"]
        if abs(level - want) > SETTLED_SHARE * bench.vdd:
            raise ProofError(f"{out} at {level:.6g} V, not {want:g} V, at the end of the window after {pin}'s {edge}")
    charge = -values[f"charge_{edge}"]
    rest = -values[f"rest_{edge}"]
    return bench.vdd * (charge - rest * span_s) * 1e12


# checks

def capacitance_checks(bench, name, pin_group):
    """rise_capacitance, fall_capacitance and capacitance: means over the states in which the pin moves
    an output."""
    checks = [Check(bench.short, name, "pin", figure, "pF", CAPACITANCE_BOUND)
              for figure in ("rise_capacitance", "fall_capacitance", "capacitance")]
    try:
        sides = side_states(bench, name, None, f"{bench.short} pin {name}", lambda s: switched(bench, name, s))
    except ProofError as error:
        return [check.fail(str(error)) for check in checks]
    runs = [capacitance_run(bench, name, side) for side in sides]
    for check in checks:
        try:
            check.liberty = number(pin_group, check.figure, f"{bench.short} pin {name}")
        except ProofError as error:
            check.fail(str(error))
        check.runs = runs
        check.second_of = _capacitance_mean(runs, bench.vdd, check.figure)
    return checks


def _capacitance_mean(runs, vdd, figure):
    def second(results):
        pairs = [capacitance_pf(results[run.name], vdd) for run in runs]
        rise = sum(p[0] for p in pairs) / len(pairs)
        fall = sum(p[1] for p in pairs) / len(pairs)
        return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}[figure]
    return second


def leakage_checks(bench, group):
    """Three states (the least, the greatest and one between, by the file's values) and the mean."""
    where = f"{bench.short} leakage_power"
    groups = group.get_groups("leakage_power")
    if not groups:
        return [Check(bench.short, "-", "leakage_power", "value", "nW", LEAKAGE_BOUND).fail(f"{where}: no group")]
    states, checks = [], []
    for k, found in enumerate(groups):
        try:
            when = _text(_one(found, "when", f"{where} {k + 1}"))
            vector = states_of(when, list(bench.inputs), f"{where} when {when}")
            if len(vector) != 1:
                raise ProofError(f"{where}: when {when!r} names {len(vector)} input vectors, not one")
            states.append((number(found, "value", f"{where} when {when}"), when, vector[0]))
        except ProofError as error:
            checks.append(Check(bench.short, "-", f"leakage_power {k + 1}", "value", "nW", LEAKAGE_BOUND).fail(
                str(error)))
    named = {state_text(s[2]) for s in states}
    if len(named) != len(states) or len(named) != 2 ** len(bench.inputs):
        checks.append(Check(bench.short, "-", "leakage_power", "states", "nW", LEAKAGE_BOUND).fail(
            f"{where}: {len(groups)} groups name {len(named)} distinct of {2 ** len(bench.inputs)} input vectors"))
    states.sort(key=lambda s: s[0])
    for value, when, vector in [states[k] for k in sorted({0, len(states) // 2, len(states) - 1})] if states else []:
        run = leakage_run(bench, vector)
        checks.append(Check(bench.short, "-", f"leakage_power when {when}", "value", "nW", LEAKAGE_BOUND,
                            liberty=value, runs=[run],
                            second_of=lambda results, run=run: leakage_nw(results[run.name], bench.vdd)))
    checks.append(_cell_leakage_check(bench, group, [s[0] for s in states]))
    return checks


def _cell_leakage_check(bench, group, values):
    check = Check(bench.short, "-", "cell", "cell_leakage_power (states' mean)", "nW", 1 + MEAN_SHARE)
    try:
        check.liberty = number(group, "cell_leakage_power", bench.short)
    except ProofError as error:
        return check.fail(str(error))
    if not values:
        return check.fail(f"{bench.short}: no leakage_power state to take the mean of")
    check.second_of = lambda results: sum(values) / len(values)
    return check


def power_checks(bench, facts, name, pin_group, output):
    """rise_power and fall_power of every internal_power group of one pin, each at the middle of its last
    intervals and at its first grid point; an output must have one group."""
    groups = pin_group.get_groups("internal_power")
    if output and not groups:
        return [Check(bench.short, name, "internal_power", "-", "pJ", ENERGY_BOUND, ENERGY_FLOOR_PJ).fail(
            f"{bench.short} pin {name}: no internal_power group")]
    checks = []
    for k, group in enumerate(groups):
        where = f"{bench.short} pin {name} internal_power {k + 1}"
        try:
            related, when, sides = group_states(bench, name, group, where, output)
        except ProofError as error:
            checks.append(Check(bench.short, name, "internal_power", "-", "pJ", ENERGY_BOUND,
                                ENERGY_FLOOR_PJ).fail(str(error)))
            continue
        label = f"internal_power {related}" + (f" when {when}" if when else "")
        for figure in ("rise_power", "fall_power"):
            for pick in (last_midpoint, first_point):
                check = Check(bench.short, name, label, figure, "pJ", ENERGY_BOUND, ENERGY_FLOOR_PJ)
                checks.append(_figure_check(check, bench, facts, group, f"{where} {figure}", related, sides,
                                            name if output else None, pick))
    return checks


def group_states(bench, name, group, where, output):
    """(related pin, when, side states) of an internal_power group.

    An output's group covers the states in which its related pin moves that output; an input's
    group covers those in which the pin moves no output, since a moving output's energy is its own.
    """
    related = _text(_one(group, "related_pin", where)) if output else name
    if related not in bench.inputs:
        raise ProofError(f"{where}: related_pin {related} is not an input")
    when = _text(_one(group, "when", where)) if group.get_attributes("when") else None
    if output:
        def fits(side):
            return name in switched(bench, related, side)
    else:
        def fits(side):
            return not switched(bench, related, side)
    sides = side_states(bench, related, when, where, fits)
    for side in sides:
        if not fits(side) and output:
            raise ProofError(f"{where}: at {state_text(side)}, {related} does not move {name}")
        if not fits(side):
            raise ProofError(f"{where}: at {state_text(side)}, {related} moves {switched(bench, related, side)}, "
                             f"whose energy is that output's")
    return related, when, sides


def _figure_check(check, bench, facts, group, where, pin, sides, output, pick=last_midpoint):
    """One table's value at the point that pick takes on each index, and the runs that give the
    second value there."""
    found = group.get_groups(check.figure)
    if len(found) != 1:
        return check.fail(f"{where}: {len(found)} tables, expected one")
    try:
        values, slew_at, load_at = table(found[0], facts, where)
        point = [pick(values.index_1, f"{where} index_1")]
        if values.index_2 is not None:
            point.append(pick(values.index_2, f"{where} index_2"))
        check.liberty = values.lookup(*point)
    except (ProofError, TableError) as error:
        return check.fail(str(error))
    slew_ns = point[slew_at]
    load_pf = point[load_at] if load_at is not None else 0.0
    figure = check.figure
    check.figure = f"{figure} at {slew_ns:.4g} ns" + (f", {load_pf:.4g} pF" if output else "")
    check.runs = [energy_run(bench, facts, pin, side, slew_ns, load_pf, output) for side in sides]

    def second(results):
        found = [edge_energy_pj(results[run.name], bench, facts, pin, side, slew_ns, load_pf, output, figure)
                 for side, run in zip(sides, check.runs)]
        return sum(found) / len(found)
    check.second_of = second
    return check


def edge_energy_pj(values, bench, facts, pin, side, slew_ns, load_pf, output, figure):
    """rise_power or fall_power of one state from its run.

    An output's figure is taken over the input edge that moves the output that way, less half the
    load's C*vdd^2 on either edge (the split switching-power model the library declares); an input's
    is taken over its own edge.
    """
    rising = figure == "rise_power"
    edge = "rise" if rising else "fall"
    if output:
        edge = "rise" if output_after(bench, output, pin, side, 1) == int(rising) else "fall"
    energy = window_energy_pj(values, bench, facts, pin, side, slew_ns, edge)
    return energy - (0.5 * load_pf * bench.vdd ** 2 if output else 0.0)


def cell_checks(path, cell, facts, discovery_dir):
    """Every check of one cell; a cell that cannot be read or set up is one failed check."""
    short = kit.short_name(cell)
    try:
        group = read_cell(path, cell)
        bench = bench_of(load_view(short, discovery_dir), group, facts)
        _, inputs, outputs = pins_of(group, short)
    except (ProofError, OSError, ValueError, KeyError) as error:
        return [Check(short, "-", "cell", "-", "-", 1.0).fail(f"{type(error).__name__}: {error}")]
    checks = []
    for name, pin in inputs.items():
        checks += capacitance_checks(bench, name, pin)
    checks += leakage_checks(bench, group)
    for name, pin in outputs.items():
        checks += power_checks(bench, facts, name, pin, output=True)
    for name, pin in inputs.items():
        checks += power_checks(bench, facts, name, pin, output=False)
    return checks


# runs and verdicts

def run_deck(deck, params):
    """Runner: the generic measurement, with the CPU seconds the worker spent on the deck."""
    start = time.process_time()
    values = jobs.measure(deck, params)
    values["cpu_s"] = time.process_time() - start
    return values


def run_all(runs, workers, run_root):
    job_list = [jobs.Job(run.name, run.deck, RUNNER, {"analyses": ["run"]}) for run in runs]
    return jobs.run(job_list, workers=workers, run_root=str(Path(run_root).resolve()))


def within(liberty, second, bound, floor=0.0):
    """The file's value agrees with the second one: apart by no more than floor, or of one sign and
    within a factor of bound either way."""
    if abs(liberty - second) <= floor:
        return True
    if liberty * second <= 0:
        return False
    return max(liberty / second, second / liberty) <= bound


def settle(check, results, failures):
    """Fill in the second value and return the verdict: ok, MISS or FAIL."""
    if check.problem is None:
        failed = [f"{run.name}: {failures[run.name]}" for run in check.runs if run.name in failures]
        if failed:
            check.problem = "run failed: " + "; ".join(failed)
    if check.problem is None:
        try:
            check.second = check.second_of(results)
        except (ProofError, KeyError) as error:
            check.problem = f"{type(error).__name__}: {error}"
    if check.problem is not None:
        return "FAIL"
    return "ok" if within(check.liberty, check.second, check.bound, check.floor) else "MISS"


def line(check, verdict):
    def show(value):
        return "-" if value is None else f"{value:.6g}"
    ratio = "-" if check.liberty is None or not check.second else f"{check.liberty / check.second:.4f}"
    text = (f"{check.cell:<9} {check.pin:<4} {check.group:<32} {check.figure:<36} {check.unit:<3} "
            f"{show(check.liberty):>12} {show(check.second):>12} {ratio:>8}  {verdict}")
    return text + (f": {check.problem}" if check.problem else "")


def chosen_cells(written, asked):
    """Cells to judge: every cell written when asked is None, else the ones asked for; those not in the
    file are returned apart."""
    shorts = {kit.short_name(c): c for c in written}
    if asked is None:
        return list(written), []
    return [shorts[c] for c in asked if c in shorts], [c for c in asked if c not in shorts]


def plan(path, corner_name, cells=None, discovery_dir="build/discovery"):
    """Every check of the cells to judge, with the file's values and the runs each needs."""
    facts = read_facts(path, corners.corner(corner_name))
    judged, absent = chosen_cells(written_cells(path), cells)
    checks = [Check(c, "-", "cell", "-", "-", 1.0).fail("not in the Liberty file") for c in absent]
    for cell in judged:
        checks += cell_checks(path, cell, facts, discovery_dir)
    if not judged:
        checks.append(Check("-", "-", "library", "-", "-", 1.0).fail(f"{path}: no cell to judge"))
    return checks


def judge(checks, workers=None, run_root="build/run"):
    """Run every deck the checks need once; returns (verdicts, run results)."""
    runs = {run.name: run for check in checks if check.problem is None for run in check.runs}
    results, failures = run_all(runs.values(), workers, Path(run_root) / "prove_power") if runs else ({}, {})
    return [settle(check, results, failures) for check in checks], results


def prove(path, corner_name, cells=None, discovery_dir="build/discovery", workers=None, run_root="build/run",
          out=print):
    """Print one line a check and a summary; returns the count of checks that are not ok."""
    checks = plan(path, corner_name, cells, discovery_dir)
    verdicts, results = judge(checks, workers, run_root)
    out(f"{'cell':<9} {'pin':<4} {'group':<32} {'figure':<36} {'':<3} {'liberty':>12} {'second':>12} "
        f"{'ratio':>8}  verdict")
    for check, verdict in zip(checks, verdicts):
        out(line(check, verdict))
    summary(checks, verdicts, results, corner_name, out)
    return sum(1 for v in verdicts if v != "ok")


def summary(checks, verdicts, results, corner_name, out):
    count = {v: verdicts.count(v) for v in ("ok", "MISS", "FAIL")}
    out(f"prove power {corner_name}: {len(checks)} checks, {count['ok']} within bounds, {count['MISS']} missed, "
        f"{count['FAIL']} failed; bounds: capacitance {CAPACITANCE_BOUND}, leakage {LEAKAGE_BOUND}, "
        f"energy {ENERGY_BOUND} or {ENERGY_FLOOR_PJ} pJ")
    cpu = {}
    for name, values in results.items():
        decks, seconds = cpu.get(name.split("/")[0], (0, 0.0))
        cpu[name.split("/")[0]] = (decks + 1, seconds + values.get("cpu_s", 0.0))
    for cell, (decks, seconds) in cpu.items():
        out(f"prove power {corner_name}: {cell}: {decks} decks, {seconds:.1f} CPU s")


def main(args):
    """Exit status 0 when every check is within its bound, else 1 (2 without a corner)."""
    if not args.corner:
        print("prove power: --corner is needed", file=sys.stderr)
        return 2
    path = args.lib or f"build/lib/kerrow__{args.corner}.lib"
    try:
        bad = prove(path, args.corner, args.cells, args.discovery, args.jobs, args.run_root)
    except (ProofError, corners.CornerError) as error:
        print(f"prove power {args.corner}: FAIL: {error}")
        return 1
    return 1 if bad else 0
