from pathlib import Path

from kerrow import kit, ngspice
from kerrow.characterise.delay import side_inputs, supplies

DECKS = Path(__file__).resolve().parent.parent / "decks"
SETTLE_NS = 2.0        # wait after each edge: an unloaded output of these cells settles in well under this
STEPS_PER_RAMP = 50


class CapacitanceError(RuntimeError):
    pass


def deck_text(view, subckt_text, corner, pin, state, ramp_ns):
    """pincap.sp for one pin. The output is loaded by nothing and the side inputs hold a sensitising
    state, so the figure includes the Miller charge of the switching output, as a timing run sees it."""
    start = 0.05
    fall = start + ramp_ns + SETTLE_NS
    fields = dict(
        title=f"{view['cell']} pin {pin} capacitance when {state['when'] or '(none)'} at {corner.name}",
        cell=view["cell"], pin=pin, when=state["when"] or "(none)",
        models="\n".join(kit.model_cards(corner.process)), temp_c=corner.temp, vdd=corner.vdd,
        subckt=subckt_text.strip(), supplies=supplies(view, corner.vdd),
        side_inputs=side_inputs(state["side"], corner.vdd), ports=" ".join(view["ports"]),
        ramp_ns=f"{ramp_ns:.6g}", t_rise_ns=f"{start:.6g}", t_rise_end_ns=f"{start + ramp_ns:.6g}",
        t_fall_ns=f"{fall:.6g}", t_fall_end_ns=f"{fall + ramp_ns:.6g}",
        t_stop_ns=f"{fall + ramp_ns + SETTLE_NS:.6g}", tmax_ns=f"{ramp_ns / STEPS_PER_RAMP:.6g}")
    return (DECKS / "pincap.sp").read_text().format(**fields)


def pin_capacitance_pf(text, corner, cell, pin, session=None):
    """(rise_capacitance, fall_capacitance) in pF from one pincap.sp deck."""
    session = session or ngspice.session()
    try:
        session.load(text, name=f"{cell} {pin} capacitance")
        values = session.run("run")
    except ngspice.NgspiceError:
        ngspice.quietly(session.destroy)
        ngspice.quietly(session.remove_circuit)
        raise
    session.destroy()
    session.remove_circuit()
    try:
        # i(Vin) flows into the source's + node, so charge that leaves it into the pin is negative on the rise.
        rise = -values["charge_rise"] / corner.vdd * 1e12
        fall = values["charge_fall"] / corner.vdd * 1e12
    except KeyError as missing:
        raise CapacitanceError(f"{cell} {pin}: measurement {missing} missing") from None
    if not (rise > 0 and fall > 0):
        raise CapacitanceError(f"{cell} {pin}: charge of the wrong sign (rise {rise} pF, fall {fall} pF)")
    return rise, fall
