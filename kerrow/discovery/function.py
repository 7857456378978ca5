from pathlib import Path

from kerrow import kit, ngspice
from kerrow.discovery.boolean import MAX_INPUTS, levels
from kerrow.discovery.netlist import DiscoveryError
from kerrow.discovery.pins import NWELL, PRIMARY_POWER

DECK = Path(__file__).resolve().parent.parent / "decks" / "vectors.sp"
PROCESS = "tt"
TEMP_C = 25.0
VDD_V = 1.8
RAIL_FRACTION = 0.10   # D3: an output within 10% of a rail is that logic value


def deck_text(subckt, pins, kit_name="sky130A"):
    """vectors.sp with its fields filled: rails, wells, one source a input (all low), the cell."""
    supplies = [f"vpg_{pin} {pin} 0 dc {VDD_V if kind in (PRIMARY_POWER, NWELL) else 0.0}"
                for pin, kind in pins.pg_pins.items()]
    inputs = [f"vin_{pin} {pin} 0 dc 0" for pin in pins.inputs]
    return DECK.read_text().format(
        cell=subckt.name, vdd_v=VDD_V, temp_c=TEMP_C, process=PROCESS,
        models="\n".join(kit.model_cards(PROCESS, kit_name)), subckt=subckt.text,
        supplies="\n".join(supplies), inputs="\n".join(inputs), ports=" ".join(subckt.ports))


def logic_level(voltage_v, vdd_v=VDD_V):
    """1 or 0 within RAIL_FRACTION of a rail, else None (the caller reports the vector)."""
    if voltage_v >= (1 - RAIL_FRACTION) * vdd_v:
        return 1
    if voltage_v <= RAIL_FRACTION * vdd_v:
        return 0
    return None


def truth_tables(subckt, pins, kit_name="sky130A"):
    """{output: [0/1 for each of the 2^n input vectors]} from one loaded deck."""
    n = len(pins.inputs)
    if n > MAX_INPUTS:
        raise DiscoveryError(f"{subckt.file}:{subckt.line}: {subckt.name} has {n} inputs, more than the "
                             f"{MAX_INPUTS} that D3 solves")
    deck = deck_text(subckt, pins, kit_name)
    session = ngspice.session()
    try:
        session.load(deck, name=f"vectors.sp for {subckt.name}")
        solved = [_solve(session, subckt, pins, k) for k in range(2 ** n)]
    except BaseException:
        ngspice.quietly(session.remove_circuit)
        raise
    session.remove_circuit()
    return {out: [row[out] for row in solved] for out in pins.outputs}


def _solve(session, subckt, pins, k):
    """{output: logic level} at vector k."""
    vector = levels(k, len(pins.inputs))
    for pin, level in zip(pins.inputs, vector):
        session.alter(f"vin_{pin} dc = {level * VDD_V}")
    try:
        session.command("op")
        voltages_v = {out: float(session.vector(out)[0]) for out in pins.outputs}
    except BaseException:
        ngspice.quietly(session.destroy)
        raise
    session.destroy()
    found = {}
    for output, voltage_v in voltages_v.items():
        found[output] = logic_level(voltage_v)
        if found[output] is None:
            at = " ".join(f"{pin}={bit}" for pin, bit in zip(pins.inputs, vector))
            raise DiscoveryError(f"{subckt.file}:{subckt.line}: {subckt.name} output {output} at {at} sits at "
                                 f"{voltage_v:.4f} V, not within {RAIL_FRACTION:.0%} of a rail")
    return found
