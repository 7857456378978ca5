from dataclasses import dataclass

from kerrow.discovery.netlist import DiscoveryError

PRIMARY_POWER = "primary_power"
PRIMARY_GROUND = "primary_ground"
NWELL = "nwell"
PWELL = "pwell"
BIAS_OF = {PRIMARY_POWER: (NWELL, "p"), PRIMARY_GROUND: (PWELL, "n")}


@dataclass(frozen=True)
class Pins:
    pg_pins: dict            # pg_pin name -> pg_type, in port order
    related_bias_pin: dict   # primary_power/primary_ground pin -> its nwell/pwell pin
    inputs: tuple            # port order
    outputs: tuple           # port order

    @property
    def supply_nets(self):
        return {name for name, kind in self.pg_pins.items() if kind in (PRIMARY_POWER, PRIMARY_GROUND)}


def pin_kind(on_gate, channel_kinds, body_kinds):
    """The pin kind of a port from what it touches; None when it fits none (then it is reported)."""
    channel_kinds, body_kinds = frozenset(channel_kinds), frozenset(body_kinds)
    if on_gate:
        return "input" if not channel_kinds and not body_kinds else None
    if channel_kinds == {"p"} and body_kinds <= {"p"}:
        return PRIMARY_POWER
    if channel_kinds == {"n"} and body_kinds <= {"n"}:
        return PRIMARY_GROUND
    if channel_kinds == {"n", "p"} and not body_kinds:
        return "output"
    if not channel_kinds and body_kinds == {"p"}:
        return NWELL
    if not channel_kinds and body_kinds == {"n"}:
        return PWELL
    return None


def bind(subckt):
    """Pins of one Subckt; a port that fits no kind raises DiscoveryError naming file, line and port.

    A port is judged by the gates, channels and bodies it sits on, never by its name. A channel's two
    terminals are an unordered pair, since the kit writes a21oi_1's `X3 VGND B1 Y VNB`.
    """
    kinds = {}
    for port in subckt.ports:
        on_gate = any(t.g == port for t in subckt.transistors)
        channels = {t.kind for t in subckt.transistors if port in t.channel}
        bodies = {t.kind for t in subckt.transistors if t.b == port}
        kind = pin_kind(on_gate, channels, bodies)
        if kind is None:
            raise DiscoveryError(
                f"{subckt.file}:{subckt.line}: {subckt.name} port {port} fits no pin kind "
                f"(gate: {'yes' if on_gate else 'no'}, channels: {_kinds(channels)}, bodies: {_kinds(bodies)})")
        kinds[port] = kind
    pg_pins = {port: kind for port, kind in kinds.items() if kind not in ("input", "output")}
    inputs = tuple(port for port in subckt.ports if kinds[port] == "input")
    outputs = tuple(port for port in subckt.ports if kinds[port] == "output")
    if not outputs:
        raise DiscoveryError(f"{subckt.file}:{subckt.line}: {subckt.name} has no output port "
                             "(no port on channels of both kinds)")
    return Pins(pg_pins, related_bias(subckt, pg_pins), inputs, outputs)


def related_bias(subckt, pg_pins):
    """Power to the nwell under its PMOS, ground to the pwell under its NMOS, from the devices on each rail."""
    links = {}
    for pin, kind in pg_pins.items():
        if kind not in BIAS_OF:
            continue
        bias_kind, fet_kind = BIAS_OF[kind]
        bodies = {t.b for t in subckt.transistors if t.kind == fet_kind and pin in t.channel}
        if bodies == {pin}:
            continue  # body tied to the rail itself: no separate bias pin
        if len(bodies) != 1 or pg_pins.get(next(iter(bodies))) != bias_kind:
            raise DiscoveryError(f"{subckt.file}:{subckt.line}: {subckt.name} {kind} pin {pin}: its devices' "
                                 f"bodies {sorted(bodies)} are not one {bias_kind} pin")
        links[pin] = next(iter(bodies))
    return links


def _kinds(kinds):
    names = {"n": "NMOS", "p": "PMOS"}
    return "+".join(names[k] for k in sorted(kinds)) or "none"
