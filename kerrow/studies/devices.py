import math
from collections import Counter
from pathlib import Path

import numpy as np

from kerrow import kit, ngspice
from kerrow.characterise.cell import cpu_s

DECKS = Path(__file__).resolve().parent.parent / "decks"
RUNNER = "kerrow.studies.devices:sweep_job"
# the two kinds that switch the eight cells' nodes: a rising node through the hvt pfet, a falling one
# through the nfet
KIND_OF_EDGE = {"rise": "pfet_01v8_hvt", "fall": "nfet_01v8"}
KINDS = tuple(sorted(KIND_OF_EDGE.values()))
TEMPERATURES_C = (-55.0, 25.0, 125.0)
SWEEP_STEP_V = 0.005
SWEEP_STOP_V = 1.80
# constant-current threshold: 100 nA times W/L, in saturation at the nominal supply
CURRENT_PER_SQUARE_A = 100e-9
DRAIN_V = 1.80
# the swing's search stops this many decades below the threshold current, above the junction floor
SWING_DECADES = 6


class DeviceError(RuntimeError):
    """A sweep or a device table that cannot be made or read."""


def common_size(subckts, kind):
    """(w_um, l_um) that the cells' transistors of one kind use most; ties go to the smaller w, then l."""
    counts = Counter((t.w_um, t.l_um) for s in subckts for t in s.transistors
                     if t.model == f"sky130_fd_pr__{kind}")
    if not counts:
        raise DeviceError(f"no sky130_fd_pr__{kind} in the cells")
    most = max(counts.values())
    return min(size for size, n in counts.items() if n == most)


def threshold_current_a(w_um, l_um):
    return CURRENT_PER_SQUARE_A * w_um / l_um


def deck_text(kind, w_um, l_um, temp_c, process="tt"):
    sign = -1 if kind.startswith("pfet") else 1
    return (DECKS / "device_iv.sp").read_text().format(
        title=f"sky130_fd_pr__{kind} w={w_um:g} l={l_um:g} at {temp_c:g} C", kind=kind,
        w_um=f"{w_um:g}", l_um=f"{l_um:g}", temp_c=f"{temp_c:g}", vd_v=f"{sign * DRAIN_V:g}",
        vg_stop_v=f"{sign * SWEEP_STOP_V:g}", vg_step_v=f"{sign * SWEEP_STEP_V:g}",
        models="\n".join(kit.model_cards(process)))


def sweep(text, kind, session=None):
    """(|Vgs| in V, drain current in A, ngspice's vth in V) of one deck's gate sweep."""
    session = session or ngspice.session()
    sign = -1 if kind.startswith("pfet") else 1
    session.load(text, name=f"{kind} sweep")
    try:
        session.command(f"dc vg 0 {sign * SWEEP_STOP_V:g} {sign * SWEEP_STEP_V:g}")
        gate = np.abs(session.vector("v(g)"))
        # i(Vd) flows into the source's + node: an nfet's drain current reads negative
        current = -sign * session.vector("i(vd)")
        vth = np.abs(session.vector(f"@m.xm1.msky130_fd_pr__{kind}[vth]"))
    finally:
        session.destroy()
        session.remove_circuit()
    return gate, current, vth


def constant_current_vth(gate_v, current_a, threshold_a):
    """The gate voltage where the current first reaches threshold_a, interpolated in log current."""
    above = np.nonzero(current_a >= threshold_a)[0]
    if len(above) == 0 or above[0] == 0:
        raise DeviceError(f"the sweep never crosses {threshold_a:.3g} A from below")
    k = above[0]
    if current_a[k - 1] <= 0:
        raise DeviceError(f"current {current_a[k - 1]:.3g} A below the threshold is not positive")
    share = (math.log(threshold_a) - math.log(current_a[k - 1])) / (math.log(current_a[k]) - math.log(current_a[k - 1]))
    return float(gate_v[k - 1] + share * (gate_v[k] - gate_v[k - 1]))


def swing_mv_per_decade(gate_v, current_a, threshold_a, decades=SWING_DECADES):
    """The steepest decade of current below threshold_a: the least gate step, in mV, that multiplies
    the current by ten, from any current down to `decades` decades below threshold_a."""
    floor = threshold_a * 10.0 ** -decades
    rising = np.maximum.accumulate(current_a)
    inside = (rising > floor) & (rising <= threshold_a) & (current_a > 0)
    if np.count_nonzero(inside) < 3:
        raise DeviceError("fewer than three sweep points lie in the subthreshold window")
    log_current = np.log10(rising[inside])
    gate = gate_v[inside]
    best = None
    for start, level in zip(gate, log_current):
        if level + 1 > log_current[-1]:
            break
        step = float(np.interp(level + 1, log_current, gate)) - start
        best = step if best is None or step < best else best
    if best is None or best <= 0:
        raise DeviceError("no whole decade of current below the threshold current")
    return float(1e3 * best)


def slope_factor_v(swing_mv):
    """S of Eq. 1, volts per e-fold of current: the swing per decade over ln 10."""
    return swing_mv * 1e-3 / math.log(10)


def device_figures(gate_v, current_a, vth_v, w_um, l_um):
    threshold = threshold_current_a(w_um, l_um)
    vth_cc = constant_current_vth(gate_v, current_a, threshold)
    swing = swing_mv_per_decade(gate_v, current_a, threshold)
    return {"vth_v": vth_cc, "vth_ngspice_v": float(np.interp(vth_cc, gate_v, vth_v)),
            "swing_mv_per_decade": swing, "s_v": slope_factor_v(swing),
            "threshold_current_a": threshold, "drain_v": DRAIN_V}


def sweep_job(text, params):
    """Runner: one kind at one temperature, its thresholds and swing."""
    began = cpu_s()
    gate, current, vth = sweep(text, params["kind"])
    return {**device_figures(gate, current, vth, params["w_um"], params["l_um"]), "cpu_s": cpu_s() - began}


def table_of(results):
    """{kind: {temperature as text: figures}} from the jobs' results, every kind and temperature present."""
    table = {}
    for kind in KINDS:
        for temp in TEMPERATURES_C:
            name = job_name(kind, temp)
            if name not in results:
                raise DeviceError(f"no device figures for {kind} at {temp:g} C")
            table.setdefault(kind, {})[f"{temp:g}"] = results[name]
    return table


def job_name(kind, temp_c):
    return f"devices/{kind}/{temp_c:g}C"


def figures_at(table, kind, temp_c):
    """One kind's figures at one temperature from a device table; a missing or garbled entry raises."""
    try:
        found = table[kind][f"{temp_c:g}"]
        values = {name: float(found[name]) for name in ("vth_v", "s_v")}
    except (KeyError, TypeError, ValueError) as error:
        raise DeviceError(f"the device table has no usable {kind} at {temp_c:g} C ({error})") from None
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise DeviceError(f"the device table's {kind} at {temp_c:g} C holds {values}")
    return values
