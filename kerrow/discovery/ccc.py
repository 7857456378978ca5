from dataclasses import dataclass

import networkx as nx

from kerrow.discovery.netlist import DiscoveryError


@dataclass(frozen=True)
class CCC:
    transistors: tuple   # names, netlist order
    gates: tuple         # nets on its transistors' gates (its inputs), sorted
    drives: tuple        # its channel nets that are gates of other CCCs or are outputs, sorted


def components(subckt, pins):
    """The CCCs of a Subckt given its bound Pins, ordered by their first transistor in the netlist."""
    supply = pins.supply_nets
    graph = nx.Graph()
    graph.add_nodes_from(t.name for t in subckt.transistors)
    on_net = {}
    for t in subckt.transistors:
        for net in t.channel - supply:
            on_net.setdefault(net, []).append(t.name)
    for names in on_net.values():
        graph.add_edges_from(zip(names, names[1:]))
    order = {t.name: i for i, t in enumerate(subckt.transistors)}
    by_name = {t.name: t for t in subckt.transistors}
    groups = sorted((sorted(c, key=order.get) for c in nx.connected_components(graph)), key=lambda c: order[c[0]])
    found = []
    for names in groups:
        own = [by_name[n] for n in names]
        channel = set().union(*(t.channel for t in own)) - supply
        other_gates = {t.g for t in subckt.transistors if t.name not in names}
        drives = channel & (other_gates | set(pins.outputs))
        found.append(CCC(tuple(names), tuple(sorted({t.g for t in own})), tuple(sorted(drives))))
    for output in pins.outputs:
        drivers = [c for c in found if output in c.drives]
        if len(drivers) != 1:
            raise DiscoveryError(f"{subckt.file}:{subckt.line}: {subckt.name} output {output} is driven by "
                                 f"{len(drivers)} channel-connected components, not one")
    return found


def next_stages(cccs):
    """For each CCC (by index), the indices of the CCCs whose gates its nets drive."""
    return [[j for j, other in enumerate(cccs) if j != i and set(c.drives) & set(other.gates)]
            for i, c in enumerate(cccs)]
