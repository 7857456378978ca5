import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kerrow import kit

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "stage.toml"
BITS = 4
CELLS = ("inv_1", "xnor2_1", "maj3_4")
EDGES = ("rise", "fall")
# pg pins of every cell go to the stage's two rails
RAIL = {"primary_power": "VPWR", "nwell": "VPWR", "primary_ground": "VGND", "pwell": "VGND"}
GENERATOR = "kerrow study stage --write-design"


class DesignError(ValueError):
    """A stage source or cell view that is missing, garbled or does not give the stage's arcs."""


@dataclass(frozen=True)
class Design:
    """The committed stage: the chain's length, the launch cycle and the launch slew."""
    chain_stages: int
    cycle_ns: float
    launch_slew_ns: float
    a: int = 1
    b: int = 0


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str           # short name
    pins: dict          # pin -> net
    part: str           # "logic" (the adder and its captures) or "chain" (the request's path)


@dataclass(frozen=True)
class Arc:
    """One timed arc of a path: from the instance's related pin to its output, in the state that the
    held inputs set."""
    instance: str
    cell: str
    related_pin: str
    pin: str
    timing_sense: str
    when: str | None
    in_net: str
    out_net: str
    in_edge: str
    out_edge: str


@dataclass(frozen=True)
class TimedPath:
    name: str           # e.g. c0_fall_s3
    start: str          # input port
    start_edge: str
    end: str            # captured net
    end_edge: str
    arcs: tuple


@dataclass
class Netlist:
    chain_stages: int
    inputs: list
    outputs: list
    instances: list = field(default_factory=list)

    def add(self, name, cell, part="logic", **pins):
        self.instances.append(Instance(name, cell, dict(pins), part))

    def part_nets(self, part):
        return {n for i in self.instances if i.part == part for n in i.pins.values()}

    def part_ports(self, part):
        """The netlist's ports that the part's instances touch, in the netlist's order."""
        nets = self.part_nets(part)
        return [p for p in self.inputs + self.outputs if p in nets]

    def loads(self, net):
        """(instance, cell, pin) of every input pin on the net."""
        return [(i.name, i.cell, pin) for i in self.instances for pin, n in i.pins.items()
                if n == net and pin not in OUTPUT_PIN.values()]

    def instance(self, name):
        for i in self.instances:
            if i.name == name:
                return i
        raise DesignError(f"the stage has no instance {name}")


OUTPUT_PIN = {"inv_1": "Y", "xnor2_1": "Y", "maj3_4": "X"}


def read_design(path=DESIGN):
    """designs/stage.toml: N, T_c and the launch slew; a missing file or key, or a value out of range,
    raises."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no stage design")
    try:
        data = tomllib.loads(path.read_text())
        stage = data["stage"]
        design = Design(chain_stages=stage["chain_stages"], cycle_ns=stage["cycle_ns"],
                        launch_slew_ns=stage["launch_slew_ns"], a=data["vector"]["a"], b=data["vector"]["b"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: garbled stage design ({error!r})") from None
    if not isinstance(design.chain_stages, int) or isinstance(design.chain_stages, bool) or design.chain_stages < 1:
        raise DesignError(f"{path}: chain_stages {design.chain_stages!r} is not a positive count")
    for name in ("cycle_ns", "launch_slew_ns"):
        value = getattr(design, name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise DesignError(f"{path}: {name} {value!r} is not a positive number")
    if (design.a, design.b) != (1, 0):
        raise DesignError(f"{path}: the vector a={design.a}, b={design.b} does not propagate the carry; "
                          f"the stage holds a=1, b=0")
    return design


def stage_netlist(chain_stages):
    """The 4-bit ripple-carry adder, the matched chain between two inv_1 with an xnor2_1 on each of
    its nodes, and one inv_1 on every captured net."""
    if chain_stages < 1:
        raise DesignError(f"a chain of {chain_stages} maj3_4")
    inputs = ["c0", "req"] + [f"a{i}" for i in range(BITS)] + [f"b{i}" for i in range(BITS)] + ["tie_hi", "tie_lo"]
    outputs = [f"s{i}" for i in range(BITS)] + [f"c{BITS}", "done"]
    n = Netlist(chain_stages, inputs, outputs)

    # the adder, carry on maj3_4's C and sum on xnor2_1's B
    for i in range(BITS):
        n.add(f"half{i}", "xnor2_1", "logic", A=f"a{i}", B=f"b{i}", Y=f"t{i}")
        n.add(f"sum{i}", "xnor2_1", "logic", A=f"t{i}", B=f"c{i}", Y=f"s{i}")
        n.add(f"carry{i}", "maj3_4", "logic", A=f"a{i}", B=f"b{i}", C=f"c{i}", X=f"c{i + 1}")

    # the matched chain
    n.add("head", "inv_1", "chain", A="req", Y="r0")
    for j in range(1, chain_stages + 1):
        n.add(f"chain{j}", "maj3_4", "chain", A="tie_hi", B="tie_lo", C=f"r{j - 1}", X=f"r{j}")
    n.add("tail", "inv_1", "chain", A=f"r{chain_stages}", Y="done")
    for j in range(chain_stages + 1):
        n.add(f"load{j}", "xnor2_1", "chain", A="tie_lo", B=f"r{j}", Y=f"load{j}_y")

    # capture points
    for net in outputs:
        n.add(f"capture_{net}", "inv_1", "chain" if net == "done" else "logic", A=net, Y=f"capture_{net}_y")
    return n


def held_levels(design):
    """The constant nets: a_i and b_i, t_i = xnor(a_i, b_i), and the chain's ties at a_i's and b_i's
    levels."""
    levels = {f"a{i}": design.a for i in range(BITS)}
    levels.update({f"b{i}": design.b for i in range(BITS)})
    levels.update({f"t{i}": int(design.a == design.b) for i in range(BITS)})
    levels.update(tie_hi=design.a, tie_lo=design.b)
    return levels


def state_of(view, related_pin, pin, side):
    """The arc's timing_sense and when for the side-input levels given; no such state raises."""
    for arc in view["arcs"]:
        if (arc["related_pin"], arc["pin"]) != (related_pin, pin):
            continue
        for state in arc["states"]:
            if state["side"] == side:
                return arc["timing_sense"], state["when"] or None
    raise DesignError(f"{view['cell']}: no arc {related_pin}->{pin} with side inputs {side}")


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def trace(netlist, views, levels, hops, start, start_edge, end):
    """The arcs of one path: hops is the list of instance names from the start port to the captured
    net; each instance's related pin is the one on the net the path arrives by."""
    arcs, net, edge = [], start, start_edge
    for name in hops:
        inst = netlist.instance(name)
        related = [p for p, n in inst.pins.items() if n == net and p != OUTPUT_PIN[inst.cell]]
        if len(related) != 1:
            raise DesignError(f"{name} takes net {net} on {len(related)} pins")
        pin = OUTPUT_PIN[inst.cell]
        side = {}
        for p, n in inst.pins.items():
            if p in (related[0], pin):
                continue
            if n not in levels:
                raise DesignError(f"{name} pin {p} is on {n}, which the vector does not hold")
            side[p] = levels[n]
        sense, when = state_of(views[inst.cell], related[0], pin, side)
        out_edge = edge if sense == "positive_unate" else flip(edge)
        arcs.append(Arc(name, inst.cell, related[0], pin, sense, when, net, inst.pins[pin], edge, out_edge))
        net, edge = inst.pins[pin], out_edge
    if net != end:
        raise DesignError(f"the path from {start} ends on {net}, not {end}")
    return arcs


def timed_paths(netlist, views, design):
    """Every timed path, each launch edge: c0 to each sum and to the carry out, and the request's
    rising edge to the chain's output."""
    levels = held_levels(design)
    paths = []
    for edge in ("fall", "rise"):
        for k in range(BITS + 1):
            end = f"c{BITS}" if k == BITS else f"s{k}"
            hops = [f"carry{i}" for i in range(k)] + ([] if k == BITS else [f"sum{k}"])
            arcs = trace(netlist, views, levels, hops, "c0", edge, end)
            paths.append(TimedPath(f"c0_{edge}_{end}", "c0", edge, end, arcs[-1].out_edge, tuple(arcs)))
    hops = ["head"] + [f"chain{j}" for j in range(1, netlist.chain_stages + 1)] + ["tail"]
    arcs = trace(netlist, views, levels, hops, "req", "rise", "done")
    paths.append(TimedPath("req_rise_done", "req", "rise", "done", arcs[-1].out_edge, tuple(arcs)))
    return paths


def measured_nets(paths):
    """Every net a timed path passes, in path order, once."""
    seen = []
    for p in paths:
        for net in [p.start] + [a.out_net for a in p.arcs]:
            if net not in seen:
                seen.append(net)
    return seen


def verilog(netlist, note):
    """Structural Verilog of the stage for OpenSTA."""
    ports = netlist.inputs + netlist.outputs
    port_nets = set(ports)
    wires = sorted({n for i in netlist.instances for n in i.pins.values()} - port_nets)
    lines = [f"// {note}", f"module stage ({', '.join(ports)});",
             f"  input {', '.join(netlist.inputs)};", f"  output {', '.join(netlist.outputs)};",
             f"  wire {', '.join(wires)};", ""]
    for i in netlist.instances:
        pins = ", ".join(f".{p}({n})" for p, n in i.pins.items())
        lines.append(f"  {kit.full_name(i.cell)} {i.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


PARTS = ("logic", "chain")


def subckt_ports(netlist, part=None):
    ports = netlist.inputs + netlist.outputs if part is None else netlist.part_ports(part)
    return ports + ["VPWR", "VGND"]


def spice(netlist, views, note):
    """The stage as SPICE subcircuits, nets named as in the Verilog, rails VPWR and VGND: stage_logic
    (the adder and its captures), stage_chain (the request's path) and stage, which holds one of each.
    The decks include it after the cells' subcircuits."""
    lines = [f"* {note}"]
    for part in PARTS:
        lines.append(f".subckt stage_{part} {' '.join(subckt_ports(netlist, part))}")
        for i in netlist.instances:
            if i.part == part:
                lines.append(instance_line(i, views[i.cell]))
        lines += [f".ends stage_{part}", ""]
    lines.append(f".subckt stage {' '.join(subckt_ports(netlist))}")
    for part in PARTS:
        lines.append(f"X{part} {' '.join(subckt_ports(netlist, part))} stage_{part}")
    lines.append(".ends stage")
    return "\n".join(lines) + "\n"


def instance_line(instance, view):
    nets = []
    for port in view["ports"]:
        if port in view["pg_pins"]:
            nets.append(RAIL[view["pg_pins"][port]])
        elif port in instance.pins:
            nets.append(instance.pins[port])
        else:
            raise DesignError(f"{instance.name}: {instance.cell} port {port} is not connected")
    return f"X{instance.name} {' '.join(nets)} {view['cell']}"


def design_note(design_path, chain_stages):
    return (f"Generated by `{GENERATOR}` (kerrow/studies/stage_design.py) from {Path(design_path).name}, "
            f"N = {chain_stages}. Do not edit.")
