from kerrow import kit as kit_paths
from kerrow.discovery import arcs as arc_finder
from kerrow.discovery import ccc, function, pins, view
from kerrow.discovery.boolean import minimal_sop
from kerrow.discovery.netlist import DiscoveryError, NetlistError, read_subckt

__all__ = ["discover", "DiscoveryError", "NetlistError"]


def discover(cell, kit="sky130A", netlist_file=None, out_dir="build/discovery"):
    """The cell view of CELL (short or full name), also written to OUT_DIR/SHORT.json.

    netlist_file: read the subcircuit from this file instead of the kit's, named CELL as given or else
    by its full name, as the kit's file names it. Any failure (KitError for an unknown kit,
    NetlistError, DiscoveryError, NgspiceError) is raised, and no view of that cell is left in out_dir.
    """
    short = kit_paths.short_name(cell)
    try:
        kit_paths.kit_root(kit)
        if netlist_file is None:
            subckt = read_subckt(kit_paths.spice_file(kit), kit_paths.full_name(cell, kit))
        else:
            subckt = read_subckt(netlist_file, *dict.fromkeys((cell, kit_paths.full_name(cell, kit))))
        bound = pins.bind(subckt)
        cccs = ccc.components(subckt, bound)
        truths = function.truth_tables(subckt, bound, kit)
        functions = {out: minimal_sop(truths[out], bound.inputs) for out in bound.outputs}
        found = view.build(subckt, bound, functions, truths, cccs,
                           arc_finder.arcs(bound.inputs, bound.outputs, truths))
    except BaseException:
        view.remove(short, out_dir)
        raise
    view.write(found, short, out_dir)
    return found
