import math
import os
import re
from pathlib import Path

from kerrow import kit, ngspice
from kerrow.characterise.delay import side_inputs, supplies
from kerrow.discovery.boolean import levels
from kerrow.jobs import Job

DECKS = Path(__file__).resolve().parent.parent / "decks"
RUNNER = "kerrow.characterise.leakage:leakage_job"
# 1e-15 S still adds 1.4% to inv_1's input-low leakage at tt; 1e-21 S gives the same five digits
GMIN_S = 1e-18
# The nwell counts: with an output low the rail delivers a few fA of the cell's few pA, and the rest
# flows from the nwell through the pull-up's drain junction.
SUPPLY_KINDS = ("primary_power", "nwell")
UNIT = re.compile(r"^(1|10|100)([munpf])W$")
PREFIX_W = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LeakageError(RuntimeError):
    """A cell whose leakage could not be measured: it gets no leakage, never a default."""


def cpu_s():
    t = os.times()
    return t.user + t.system


def unit_w(unit):
    """Watts in one leakage_power_unit ("1nW" is 1e-9)."""
    match = UNIT.match(str(unit))
    if not match:
        raise LeakageError(f"leakage_power_unit {unit!r} is not 1, 10 or 100 of mW, uW, nW, pW or fW")
    return int(match.group(1)) * PREFIX_W[match.group(2)]


def when(inputs, vector):
    """A whole input vector in Liberty syntax, inputs in the order given: "!A1&A2&B1"."""
    return "&".join(pin if level else "!" + pin for pin, level in zip(inputs, vector))


def state_when(view, pin_levels):
    """The vector of a {pin: level} map that names every input, in the view's input order."""
    missing = set(view["inputs"]) ^ set(pin_levels)
    if missing:
        raise LeakageError(f"{view['cell']}: a leakage state names {sorted(missing)} wrongly")
    return when(view["inputs"], [pin_levels[pin] for pin in view["inputs"]])


def vectors(view):
    n = len(view["inputs"])
    return [levels(k, n) for k in range(2 ** n)]


def supply_sources(view):
    """The deck's sources that deliver power: the primary_power rail and the nwell."""
    found = [f"V{pin}" for pin, kind in view["pg_pins"].items() if kind in SUPPLY_KINDS]
    if not any(kind == "primary_power" for kind in view["pg_pins"].values()):
        raise LeakageError(f"{view['cell']}: no primary_power pg_pin")
    return found


def deck_text(view, subckt_text, corner):
    sources = supply_sources(view)
    fields = dict(
        title=f"{view['cell']} leakage at {corner.name}", cell=view["cell"], corner=corner.name,
        vdd=corner.vdd, temp_c=corner.temp, gmin=f"{GMIN_S:g}", sources=" and ".join(sources),
        current="-(" + "+".join(f"i({source})" for source in sources) + ")", first_input=view["inputs"][0],
        models="\n".join(kit.model_cards(corner.process)), subckt=subckt_text.strip(),
        supplies=supplies(view, corner.vdd), inputs=side_inputs({pin: 0 for pin in view["inputs"]}, corner.vdd),
        ports=" ".join(view["ports"]))
    return (DECKS / "leakage.sp").read_text().format(**fields)


def job_name(view, corner):
    return f"{corner.name}/{kit.short_name(view['cell'])}/leakage"


def jobs(view, subckt_text, corner, header):
    """One job a cell: every input vector of one deck, in the unit of the header's leakage_power_unit.

    corner is a kerrow.corners.Corner, header read_header's dict.
    """
    unit = header["units"]["leakage_power_unit"]
    unit_w(unit)
    params = {"cell": view["cell"], "inputs": view["inputs"], "vdd": corner.vdd, "unit": unit,
              "sources": supply_sources(view), "vectors": [list(v) for v in vectors(view)]}
    return [Job(name=job_name(view, corner), deck=deck_text(view, subckt_text, corner), runner=RUNNER, params=params)]


def leakage_job(text, params):
    """Runner: {"leakage_power": {when: value in params["unit"]}, "leakage_power_unit", "cpu_s"}."""
    start = cpu_s()
    scale_w = unit_w(params["unit"])
    session = ngspice.session()
    session.load(text, name=f"{params['cell']} leakage")
    found = {}
    try:
        for vector in params["vectors"]:
            name = when(params["inputs"], vector)
            found[name] = static_power_w(session, params, vector, name) / scale_w
    except BaseException:
        ngspice.quietly(session.remove_circuit)
        raise
    session.remove_circuit()
    return {"leakage_power": found, "leakage_power_unit": params["unit"], "cpu_s": cpu_s() - start}


def static_power_w(session, params, vector, name):
    """vdd times the current the supplies deliver at one vector's operating point."""
    try:
        for pin, level in zip(params["inputs"], vector):
            session.alter(f"v{pin.lower()} dc = {params['vdd'] if level else 0}")
        session.command("op")
        # i(V) flows into the source's + node: a source that delivers current reads negative.
        current_a = -sum(float(session.vector(f"i({source.lower()})")[0]) for source in params["sources"])
    except ngspice.NgspiceExit:
        raise
    except ngspice.NgspiceError as error:
        ngspice.quietly(session.destroy)
        raise ngspice.NgspiceError(f"{params['cell']} when {name}: {error}") from None
    session.destroy()
    power_w = params["vdd"] * current_a
    if not (math.isfinite(power_w) and power_w > 0):
        raise LeakageError(f"{params['cell']} when {name}: the supplies deliver {power_w!r} W")
    return power_w


def _result(view, results, corner):
    name = job_name(view, corner)
    if name not in results:
        raise LeakageError(f"{name}: no result (the job failed)")
    result = results[name]
    found = result.get("leakage_power") if isinstance(result, dict) else None
    expected = [when(view["inputs"], v) for v in vectors(view)]
    if not isinstance(found, dict) or set(found) != set(expected):
        raise LeakageError(f"{name}: expected the {len(expected)} states {expected}, got "
                           f"{sorted(found) if isinstance(found, dict) else found!r}")
    for state in expected:
        value = found[state]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LeakageError(f"{name} when {state}: leakage_power {value!r} is not a positive number")
    return name, result, [(state, float(found[state])) for state in expected]


def groups(view, results, corner):
    """(leakage_power groups [{"when", "value"}] in the header's unit, vector order; cell_leakage_power,
    their mean). A missing job or a missing, extra or garbled state raises LeakageError."""
    _, _, states = _result(view, results, corner)
    return [{"when": state, "value": value} for state, value in states], sum(v for _, v in states) / len(states)


def state_watts(view, results, corner):
    """{when: leakage in W} of every input vector, for the internal energies."""
    name, result, states = _result(view, results, corner)
    scale_w = unit_w(result.get("leakage_power_unit"))
    return {state: value * scale_w for state, value in states}
